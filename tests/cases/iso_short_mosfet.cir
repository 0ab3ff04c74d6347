* a MOSFET line that lost its body net and model

.SUBCKT icvara_island_array VSS Y VBN A VBP VDD
M$1 VSS A Y L=0.13u W=0.74u
.ENDS icvara_island_array
