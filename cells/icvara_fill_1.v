// ============================================================================
//  icvara_fill_1.v : island fill, no logic
// ============================================================================

`timescale 1ns / 1ps

module icvara_fill_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP,
    inout VBN
`endif
);

endmodule
