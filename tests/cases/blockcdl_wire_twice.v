// wire mid is declared twice
module blockcdl_wire_twice (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    wire mid;
    wire mid;

    sg13g2_buf_1 first (.X(mid), .A(IN), .VDD(VDD), .VSS(VSS));
    sg13g2_buf_1 second (.X(OUT), .A(mid), .VDD(VDD), .VSS(VSS));

endmodule
