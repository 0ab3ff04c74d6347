// the power pins' conditional is never ended
module blockcdl_open_ifdef (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule
