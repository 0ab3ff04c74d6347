// ============================================================================
//  icvara_vbbslice_1.v : Vbb generator slice, codes 1 to 7
// ============================================================================

`timescale 1ns / 1ps

module icvara_vbbslice_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  SEL,
    inout  PT,
    inout  PB,
    inout  NT,
    inout  NB
);

endmodule
