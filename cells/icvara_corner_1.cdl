************************************************************************
*  icvara_corner_1.cdl : island ring corner schematic
************************************************************************

.SUBCKT icvara_corner_1 VDD VSS VBP
*.PININFO VDD:B VSS:B VBP:B
.ENDS
