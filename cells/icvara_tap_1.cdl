************************************************************************
*  icvara_tap_1.cdl : bias tap schematic
************************************************************************
* ntap1 and the p-taps are wires to LVS, so the cell holds no device.

.SUBCKT icvara_tap_1 VDD VSS VBP VBN
*.PININFO VDD:B VSS:B VBP:B VBN:B
.ENDS
