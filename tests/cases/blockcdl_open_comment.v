// a block comment that is never closed
module blockcdl_open_comment (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    /* the buffer drives OUT
    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule
