// bus mid is connected whole to a one-bit pin
module blockcdl_bus_unindexed (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    wire [1:0] mid;

    sg13g2_buf_1 first (.X(mid[0]), .A(IN), .VDD(VDD), .VSS(VSS));
    sg13g2_buf_1 second (.X(OUT), .A(mid), .VDD(VDD), .VSS(VSS));

endmodule
