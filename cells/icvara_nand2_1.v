// ============================================================================
//  icvara_nand2_1.v : functional model with specify delays
// ============================================================================
//  Written by icvara.verilog from icvara_tt_1p20V_25C_b3.lib; delays are the
//  tables' values at 0.0966 ns input slew and 0.0234 pF load.

`timescale 1ns / 1ps

module icvara_nand2_1 (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  A,
    input  B,
    output Y
);

    assign Y = ~(A&B);

    specify
        (A => Y) = (0.1157, 0.1478);
        (B => Y) = (0.1180, 0.1486);
    endspecify

endmodule
