* a subcircuit cut off before .ENDS
.SUBCKT icvara_inv_1 A Y VDD VSS VBP VBN
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
