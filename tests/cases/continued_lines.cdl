* a device split over continuation lines, lower-case units
.SUBCKT icvara_inv_1 A Y VDD VSS VBP VBN
*.PININFO A:I Y:O VDD:B VSS:B
+ VBP:B VBN:B
MN0 Y A VSS VBN sg13_lv_nmos m=1
+ w=740.00n l=130.00n ng=1
MP0 Y A VDD VBP sg13_lv_pmos m=1 w=1.12U l=0.13u ng=1
.ENDS
