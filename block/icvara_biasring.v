// ============================================================================
//  icvara_biasring.v : bias ring block, ring and Vbb generator
// ============================================================================

`timescale 1ns / 1ps

module icvara_biasring (
`ifdef USE_POWER_PINS
    inout        VDD,
    inout        VSS,
`endif
    input        EN,
    input  [7:0] CODE,
    output       OUT
);

`ifdef USE_POWER_PINS
    // island bias, driven by the generator and labelled on Metal3
    wire        VBP, VBN;
`endif
    wire [10:0] ring;
    wire        drive;
    wire  [7:0] select;
    wire  [8:1] ladder_p, ladder_n;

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

    // Vbb generator, one ladder from VDD through the head's and slices' P
    // segments, the span and their N segments back to VSS
    icvara_vbbhead_1 head (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[0]), .PB(ladder_p[1]), .NT(ladder_n[1]));
    icvara_vbbslice_1 slice1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[1]), .PT(ladder_p[1]), .PB(ladder_p[2]), .NT(ladder_n[2]),
        .NB(ladder_n[1]));
    icvara_vbbslice_1 slice2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[2]), .PT(ladder_p[2]), .PB(ladder_p[3]), .NT(ladder_n[3]),
        .NB(ladder_n[2]));
    icvara_vbbslice_1 slice3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[3]), .PT(ladder_p[3]), .PB(ladder_p[4]), .NT(ladder_n[4]),
        .NB(ladder_n[3]));
    icvara_vbbslice_1 slice4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[4]), .PT(ladder_p[4]), .PB(ladder_p[5]), .NT(ladder_n[5]),
        .NB(ladder_n[4]));
    icvara_vbbslice_1 slice5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[5]), .PT(ladder_p[5]), .PB(ladder_p[6]), .NT(ladder_n[6]),
        .NB(ladder_n[5]));
    icvara_vbbslice_1 slice6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[6]), .PT(ladder_p[6]), .PB(ladder_p[7]), .NT(ladder_n[7]),
        .NB(ladder_n[6]));
    icvara_vbbslice_1 slice7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .SEL(select[7]), .PT(ladder_p[7]), .PB(ladder_p[8]), .NT(ladder_n[8]),
        .NB(ladder_n[7]));
    icvara_vbbspan_1 span (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN),
`endif
        .T(ladder_p[8]), .B(ladder_n[8]));

    // code inputs, one kit buffer a bit in the kit rows
    sg13g2_buf_1 code0 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[0]), .X(select[0]));
    sg13g2_buf_1 code1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[1]), .X(select[1]));
    sg13g2_buf_1 code2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[2]), .X(select[2]));
    sg13g2_buf_1 code3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[3]), .X(select[3]));
    sg13g2_buf_1 code4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[4]), .X(select[4]));
    sg13g2_buf_1 code5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[5]), .X(select[5]));
    sg13g2_buf_1 code6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[6]), .X(select[6]));
    sg13g2_buf_1 code7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(CODE[7]), .X(select[7]));

endmodule
