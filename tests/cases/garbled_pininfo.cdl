* a PININFO line without the bias ports
.SUBCKT icvara_tap_1 VDD VSS VBP VBN
*.PININFO VDD:B VSS:B
.ENDS
