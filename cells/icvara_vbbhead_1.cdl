************************************************************************
*  icvara_vbbhead_1.cdl : Vbb generator code-0 slice schematic
************************************************************************
* The code-0 slice: its P segment starts at the VDD rail and its N
* segment ends at the VSS rail inside the cell, so the router never has
* to reach a ladder end on a supply net.  Both segments are drawn as in
* the slice, as columns across the VDD rail.  With SEL high it drives VDD
* onto VBP and VSS onto VBN.

.SUBCKT icvara_vbbhead_1 SEL PB NT VDD VSS VBP VBN
*.PININFO SEL:I PB:B NT:B VDD:B VSS:B VBP:B VBN:B
* ladder segments
XRP VDD PB VBP rppd w=0.63u l=0.585u b=0 m=1
XRN NT VSS VBP rppd w=0.63u l=0.585u b=0 m=1
* select inverter
MN0 SELB SEL VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 SELB SEL VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* pass devices, 8.96 um and 4.44 um
MPP VBP SELB VDD VBP sg13_lv_pmos m=8 w=1.12u l=0.13u ng=1
MNP VBN SEL VSS VBN sg13_lv_nmos m=6 w=0.74u l=0.13u ng=1
.ENDS
