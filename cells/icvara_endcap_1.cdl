************************************************************************
*  icvara_endcap_1.cdl : row end schematic
************************************************************************

.SUBCKT icvara_endcap_1 VDD VSS VBP VBN
*.PININFO VDD:B VSS:B VBP:B VBN:B
.ENDS
