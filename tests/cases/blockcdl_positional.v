// connections by position
module blockcdl_positional (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (OUT, IN, VDD, VSS);

endmodule
