* one MOSFET of a model that is neither NMOS nor PMOS

.SUBCKT icvara_island_array VSS Y Y$1 VBN A A$1 VBP VDD
M$1 VSS A Y VBN sg13_lv_nmos L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u
+ PD=2.16u rfmode=0
M$2 VDD A Y VBP sg13_lv_pmos L=0.13u W=1.12u AS=0.3808p AD=0.3808p PS=2.92u
+ PD=2.92u rfmode=0
M$3 VSS A$1 Y$1 VBN nokit_fet L=0.13u W=0.74u AS=0.2516p AD=0.2516p PS=2.16u
+ PD=2.16u rfmode=0
.ENDS icvara_island_array
