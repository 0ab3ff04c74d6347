// two instances named buffer
module blockcdl_instance_twice (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT,
    output OUT2
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));
    sg13g2_buf_1 buffer (.X(OUT2), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule
