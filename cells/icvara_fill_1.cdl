************************************************************************
*  icvara_fill_1.cdl : island fill schematic
************************************************************************

.SUBCKT icvara_fill_1 VDD VSS VBP VBN
*.PININFO VDD:B VSS:B VBP:B VBN:B
.ENDS
