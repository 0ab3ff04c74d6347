* icvara_vbbslice_1 with seven pass PMOS fingers, one short of the eight drawn
.SUBCKT icvara_vbbslice_1 SEL PT PB NT NB VDD VSS VBP VBN
*.PININFO SEL:I PT:B PB:B NT:B NB:B VDD:B VSS:B VBP:B VBN:B
XRP PT PB VBP rppd w=0.63u l=0.585u b=0 m=1
XRN NT NB VBP rppd w=0.63u l=0.585u b=0 m=1
MN0 SELB SEL VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 SELB SEL VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MPP VBP SELB PT VBP sg13_lv_pmos m=7 w=1.12u l=0.13u ng=1
MNP VBN SEL NB VBN sg13_lv_nmos m=6 w=0.74u l=0.13u ng=1
.ENDS
