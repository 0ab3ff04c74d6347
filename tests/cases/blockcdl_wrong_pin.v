// the kit buffer's output is X, not Z
module blockcdl_wrong_pin (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(IN), .Z(OUT));

endmodule
