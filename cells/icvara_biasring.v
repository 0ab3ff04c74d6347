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
    input  EN,
    output OUT
);

    // Half period at tt_b0, code 0: 1 / (2 x 1.4247 GHz) from the ring bench
    // on the extracted block.  The model does not follow the bias code.
    parameter real HALF_PERIOD = 0.351;

    // OUT rests low while EN is low, as the NAND2 holds the ring
    reg ring = 1'b0;
    always #(HALF_PERIOD) ring = EN ? ~ring : 1'b0;

    assign OUT = ring;

endmodule
