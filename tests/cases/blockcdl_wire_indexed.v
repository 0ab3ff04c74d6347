// IN is a single wire and takes no index
module blockcdl_wire_indexed (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN[0]), .VDD(VDD), .VSS(VSS));

endmodule
