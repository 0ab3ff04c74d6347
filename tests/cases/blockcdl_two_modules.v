// a second module after the first
module blockcdl_two_modules (
    inout  VDD,
    inout  VSS,
    input  IN,
    output OUT
);

    sg13g2_buf_1 buffer (.X(OUT), .A(IN), .VDD(VDD), .VSS(VSS));

endmodule

module blockcdl_second ();
endmodule
