// ============================================================================
//  icvara_island_array.v : island test array, ten inverters
// ============================================================================

`timescale 1ns / 1ps

module icvara_island_array (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    inout  VBP,
    inout  VBN,
`endif
    input  A0,
    input  A1,
    input  A2,
    input  A3,
    input  A4,
    input  A5,
    input  A6,
    input  A7,
    input  A8,
    input  A9,
    output Y0,
    output Y1,
    output Y2,
    output Y3,
    output Y4,
    output Y5,
    output Y6,
    output Y7,
    output Y8,
    output Y9
);

    assign Y0 = ~A0;
    assign Y1 = ~A1;
    assign Y2 = ~A2;
    assign Y3 = ~A3;
    assign Y4 = ~A4;
    assign Y5 = ~A5;
    assign Y6 = ~A6;
    assign Y7 = ~A7;
    assign Y8 = ~A8;
    assign Y9 = ~A9;

endmodule
