// a buffer of no kit on this machine
module blockcdl_unknown_cell (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  IN,
    output OUT
);

    nokit_buf_1 buffer (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(IN), .X(OUT));

endmodule
