************************************************************************
*  garbled_rppd_no_length.cdl : an rppd segment with no l=
************************************************************************
.SUBCKT icvara_vbbspan_1 T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T B VBP rppd w=0.8u
.ENDS
