************************************************************************
*  garbled_rppd_two_nets.cdl : an rppd segment with no body net
************************************************************************
.SUBCKT icvara_vbbspan_1 T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T B rppd w=0.8u l=0.815u
.ENDS
