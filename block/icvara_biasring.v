// ============================================================================
//  icvara_biasring.v : bias ring block, enabled eleven-stage ring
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

    wire [10:0] ring;
    wire        drive;

    // ring, eleven inversions in the island; the NAND2 holds ring[0] high
    // while EN is low
    icvara_nand2_1 enable (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[10]), .B(EN), .Y(ring[0]));
    icvara_inv_1 stage1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[0]), .Y(ring[1]));
    icvara_inv_1 stage2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[1]), .Y(ring[2]));
    icvara_inv_1 stage3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[2]), .Y(ring[3]));
    icvara_inv_1 stage4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[3]), .Y(ring[4]));
    icvara_inv_1 stage5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[4]), .Y(ring[5]));
    icvara_inv_1 stage6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[5]), .Y(ring[6]));
    icvara_inv_1 stage7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[6]), .Y(ring[7]));
    icvara_inv_1 stage8 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[7]), .Y(ring[8]));
    icvara_inv_1 stage9 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[8]), .Y(ring[9]));
    icvara_inv_1 stage10 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[9]), .Y(ring[10]));

    // output, X2 inverter in the island, then the kit buffer outside it
    icvara_inv_2 driver (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .A(ring[10]), .Y(drive));

    sg13g2_buf_1 buffer (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(drive), .X(OUT));

endmodule
