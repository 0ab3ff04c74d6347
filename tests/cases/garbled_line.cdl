* a stray line inside the subcircuit
.SUBCKT icvara_tap_1 VDD VSS VBP VBN
*.PININFO VDD:B VSS:B VBP:B VBN:B
this line is not SPICE
.ENDS
