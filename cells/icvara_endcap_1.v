// ============================================================================
//  icvara_endcap_1.v : row end, no logic
// ============================================================================

`timescale 1ns / 1ps

module icvara_endcap_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP,
    inout VBN
`endif
);

endmodule
