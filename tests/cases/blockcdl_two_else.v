// a second `else in one `ifdef, after which VPWR would be read
module blockcdl_two_else (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`else
`else
    inout  VPWR,
`endif
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule
