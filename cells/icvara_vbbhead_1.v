// ============================================================================
//  icvara_vbbhead_1.v : Vbb generator code-0 slice
// ============================================================================

`timescale 1ns / 1ps

module icvara_vbbhead_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  SEL,
    inout  PB,
    inout  NT
);

endmodule
