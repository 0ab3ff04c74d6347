// ring[0] is one below wire [10:1]
module blockcdl_index_below (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    input  VBP,
    input  VBN,
`endif
    output OUT
);

    wire [10:1] ring;

    icvara_inv_1 stage1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[0]), .Y(ring[1]));

endmodule
