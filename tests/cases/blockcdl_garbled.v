// stage0 is cut short
module blockcdl_garbled (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    input  VBP,
    input  VBN,
`endif
    input  IN,
    output OUT
);

    icvara_inv_1 stage0 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(IN), .Y(OUT;

endmodule
