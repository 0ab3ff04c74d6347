************************************************************************
*  icvara_wellcap_1.cdl : island ring wellcap schematic
************************************************************************

.SUBCKT icvara_wellcap_1 VDD VSS VBP
*.PININFO VDD:B VSS:B VBP:B
.ENDS
