// a conditional on another macro
module blockcdl_directive (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
`ifdef USE_SCAN
    input  SCAN,
`endif
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule
