// fb is neither a port nor a wire
module blockcdl_undeclared (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    output OUT
);

    sg13g2_buf_1 buffer (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(fb), .X(OUT));

endmodule
