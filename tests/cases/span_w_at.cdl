************************************************************************
*  span_w_at.cdl : span of segments as wide as ten columns between the side and the tap allow
************************************************************************
.SUBCKT icvara_vbbspan_1 T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T S1 VBP rppd w=0.675u l=0.585u b=0 m=1
XR1 S1 S2 VBP rppd w=0.675u l=0.585u b=0 m=1
XR2 S2 S3 VBP rppd w=0.675u l=0.585u b=0 m=1
XR3 S3 S4 VBP rppd w=0.675u l=0.585u b=0 m=1
XR4 S4 S5 VBP rppd w=0.675u l=0.585u b=0 m=1
XR5 S5 S6 VBP rppd w=0.675u l=0.585u b=0 m=1
XR6 S6 S7 VBP rppd w=0.675u l=0.585u b=0 m=1
XR7 S7 S8 VBP rppd w=0.675u l=0.585u b=0 m=1
XR8 S8 S9 VBP rppd w=0.675u l=0.585u b=0 m=1
XR9 S9 S10 VBP rppd w=0.675u l=0.585u b=0 m=1
XR10 S10 S11 VBP rppd w=0.675u l=0.585u b=0 m=1
XR11 S11 S12 VBP rppd w=0.675u l=0.585u b=0 m=1
XR12 S12 S13 VBP rppd w=0.675u l=0.585u b=0 m=1
XR13 S13 S14 VBP rppd w=0.675u l=0.585u b=0 m=1
XR14 S14 S15 VBP rppd w=0.675u l=0.585u b=0 m=1
XR15 S15 S16 VBP rppd w=0.675u l=0.585u b=0 m=1
XR16 S16 B VBP rppd w=0.675u l=0.585u b=0 m=1
.ENDS
