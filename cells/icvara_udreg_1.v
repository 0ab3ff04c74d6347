// ============================================================================
//  icvara_udreg_1.v : one-hot up/down register bit, functional model
// ============================================================================

`timescale 1ns / 1ps

module icvara_udreg_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  CLK,
    input  UP,
    input  DN,
    input  PREV,
    input  NEXT,
    input  RN,
    input  SN,
    output Q,
    output QN
);

    reg state;

    wire next_state = (UP & ~DN) ? PREV :
                      (DN & ~UP) ? NEXT : state;

    // SN wins while both are low
    always @(posedge CLK or negedge RN or negedge SN)
        if (!SN)
            state <= 1'b1;
        else if (!RN)
            state <= 1'b0;
        else
            state <= next_state;

    // SN released while RN still clears
    always @(posedge SN)
        if (!RN)
            state <= 1'b0;

    assign Q  = state;
    assign QN = ~state;

endmodule
