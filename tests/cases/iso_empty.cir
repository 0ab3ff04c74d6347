* an extracted netlist of a layout without devices

.SUBCKT icvara_island_array
.ENDS icvara_island_array
