// ============================================================================
//  icvara_vbbspan_1.v : Vbb ladder span, 17 rppd segments
// ============================================================================

`timescale 1ns / 1ps

// The span is resistors only: T and B are the two ends of the ladder's
// middle, and no logic value passes between them.
module icvara_vbbspan_1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VBP,
    inout VBN,
`endif
    inout T,
    inout B
);

endmodule
