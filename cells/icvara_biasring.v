// ============================================================================
//  icvara_biasring.v : bias ring block, behavioural model
// ============================================================================

`timescale 1ns / 1ps

module icvara_biasring (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    input  VBP,
    input  VBN,
`endif
    output OUT
);

    // Half period at tt_b0, code 0: 1 / (2 x 1.5346 GHz) from the ring bench
    // on the extracted block.  The model does not follow the bias code.
    parameter real HALF_PERIOD = 0.326;

    reg ring = 1'b0;
    always #(HALF_PERIOD) ring = ~ring;

    assign OUT = ring;

endmodule
