// ring[11] is one past wire [10:0]
module blockcdl_index_past (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    input  VBP,
    input  VBN,
`endif
    output OUT
);

    wire [10:0] ring;

    icvara_inv_1 stage10 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[9]), .Y(ring[11]));

endmodule
