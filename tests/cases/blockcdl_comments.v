// comments and the `else branch are dropped
`timescale 1ns / 1ps

module blockcdl_comments (
`ifdef USE_POWER_PINS
    inout  VDD,   // supply
    inout  VSS,
    input  VBP,
    input  VBN,
`else
    nothing here is read,
`endif
    input  [1:0] IN,
    output [1:0] OUT
);

    /* a stage left out:
    icvara_inv_1 spare (.A(IN[1]), .Y(OUT[1]));
    */
    icvara_inv_1 stage0 (.A(IN[0]), /* output */ .Y(OUT[0]),
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS), .VBP(VBP), .VBN(VBN)
`endif
    );
    sg13g2_buf_1 buffer (.A(IN[1]), .X(OUT[1]), .VDD(VDD), .VSS(VSS));

endmodule
