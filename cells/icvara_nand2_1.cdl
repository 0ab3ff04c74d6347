************************************************************************
*  icvara_nand2_1.cdl : biased two-input NAND schematic
************************************************************************
* A is the inner input: MN0 on A sits next to Y, MN1 on B next to VSS.

.SUBCKT icvara_nand2_1 A B Y VDD VSS VBP VBN
*.PININFO A:I B:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A N1 VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N1 B VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
