// ============================================================================
//  icvara_wellcap_1.v : island ring along the row, no logic
// ============================================================================

`timescale 1ns / 1ps

module icvara_wellcap_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP
`endif
);

endmodule
