* a ladder segment with no length
.SUBCKT icvara_vbbspan_1 T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T S1 VBP rppd w=0.8u l=0.815u b=0 m=1
XR1 S1 B VBP rppd w=0.8u b=0 m=1
.ENDS
