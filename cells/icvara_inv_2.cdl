************************************************************************
*  icvara_inv_2.cdl : biased inverter schematic, X2 drive
************************************************************************

.SUBCKT icvara_inv_2 A Y VDD VSS VBP VBN
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y A VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
