// ============================================================================
//  icvara_inv_1.v : biased inverter, functional model
// ============================================================================

`timescale 1ns / 1ps

module icvara_inv_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  A,
    output Y
);

    assign Y = ~A;

endmodule
