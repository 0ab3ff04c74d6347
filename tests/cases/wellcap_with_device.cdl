************************************************************************
*  wellcap_with_device.cdl : a ring cell schematic that holds a MOSFET
************************************************************************

.SUBCKT icvara_wellcap_1 VDD VSS VBP
*.PININFO VDD:B VSS:B VBP:B
MP0 VDD VDD VDD VBP sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
.ENDS
