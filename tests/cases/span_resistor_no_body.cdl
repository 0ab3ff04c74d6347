* a ladder segment with no body net
.SUBCKT icvara_vbbspan_1 T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T S1 VBP rppd w=0.8u l=0.815u b=0 m=1
XR1 S1 B rppd w=0.8u l=0.815u b=0 m=1
.ENDS
