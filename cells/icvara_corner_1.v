// ============================================================================
//  icvara_corner_1.v : island ring corner, no logic
// ============================================================================

`timescale 1ns / 1ps

module icvara_corner_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP
`endif
);

endmodule
