************************************************************************
*  icvara_vbbslice_1.cdl : Vbb generator slice schematic, codes 1 to 7
************************************************************************
* Slice k carries the P segment from P tap k (PT) to P tap k+1 (PB) and
* the N segment from N tap k+1 (NT) to N tap k (NB).  With SEL high it
* drives P tap k onto VBP and N tap k onto VBN.  Each segment is the
* library's unit rppd of 348 ohm at tt, drawn as a column across the VDD
* rail with its body in a slot of the nBuLay and one end in each half.

.SUBCKT icvara_vbbslice_1 SEL PT PB NT NB VDD VSS VBP VBN
*.PININFO SEL:I PT:B PB:B NT:B NB:B VDD:B VSS:B VBP:B VBN:B
* ladder segments
XRP PT PB VBP rppd w=0.63u l=0.585u b=0 m=1
XRN NT NB VBP rppd w=0.63u l=0.585u b=0 m=1
* select inverter
MN0 SELB SEL VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 SELB SEL VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* pass devices, 8.96 um and 4.44 um
MPP VBP SELB PT VBP sg13_lv_pmos m=8 w=1.12u l=0.13u ng=1
MNP VBN SEL NB VBN sg13_lv_nmos m=6 w=0.74u l=0.13u ng=1
.ENDS
