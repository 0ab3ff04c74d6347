************************************************************************
*  icvara_island_array.cdl : island test array schematic
************************************************************************
* Ten icvara_inv_1, five in each double row, flat.  Taps, endcaps,
* wellcaps and corners hold no device.

.SUBCKT icvara_island_array A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 Y0 Y1 Y2 Y3 Y4
+ Y5 Y6 Y7 Y8 Y9 VDD VSS VBP VBN
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I
*.PININFO Y0:O Y1:O Y2:O Y3:O Y4:O Y5:O Y6:O Y7:O Y8:O Y9:O
*.PININFO VDD:B VSS:B VBP:B VBN:B
MN0 Y0 A0 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y0 A0 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 Y1 A1 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 Y1 A1 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 Y2 A2 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 Y2 A2 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN3 Y3 A3 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Y3 A3 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN4 Y4 A4 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Y4 A4 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN5 Y5 A5 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Y5 A5 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN6 Y6 A6 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 Y6 A6 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN7 Y7 A7 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP7 Y7 A7 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN8 Y8 A8 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP8 Y8 A8 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN9 Y9 A9 VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP9 Y9 A9 VDD VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
