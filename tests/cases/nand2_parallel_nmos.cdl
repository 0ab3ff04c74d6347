* icvara_nand2_1 with its two NMOS in parallel, which leaves no series stack
.SUBCKT icvara_nand2_1 A B Y VDD VSS VBP VBN
*.PININFO A:I B:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y B VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
