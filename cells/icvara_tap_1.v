// ============================================================================
//  icvara_tap_1.v : bias tap, wells to VBP and VBN
// ============================================================================

`timescale 1ns / 1ps

module icvara_tap_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP,
    inout VBN
`endif
);

endmodule
