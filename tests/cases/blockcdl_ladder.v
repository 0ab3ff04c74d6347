// one ladder span between two ports, with its bias inside
module blockcdl_ladder (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    inout  TOP,
    inout  BOTTOM
);

`ifdef USE_POWER_PINS
    wire VBP, VBN;
`endif

    icvara_vbbspan_1 span (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .T(TOP), .B(BOTTOM));

endmodule
