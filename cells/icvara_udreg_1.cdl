************************************************************************
*  icvara_udreg_1.cdl : one-hot up/down register bit with reset and set
************************************************************************
* On the rising edge of CLK, Q takes PREV when UP is high and DN low, NEXT
* when DN is high and UP low, and holds in both other cases.  RN low clears
* and SN low sets Q at once, whatever CLK does.
*
* RN and SN both low: SN wins at the outputs, Q high and QN low, while the
* master latch is held cleared.  When both rise together the state that
* follows is not defined, so the logic vectors never release them together.
*
* Selection is by transmission gates: pick is PREV or NEXT by UP, move is
* UP xor DN, and din is pick when move is high, else the stored state s.
* The master latch is transparent while CLK is low.  s is the slave's
* storage node, high when Q is high.

.SUBCKT icvara_udreg_1 CLK UP DN PREV NEXT RN SN Q QN VDD VSS VBP VBN
*.PININFO CLK:I UP:I DN:I PREV:I NEXT:I RN:I SN:I Q:O QN:O VDD:B VSS:B VBP:B VBN:B
* clock: cn low and cp high while CLK is high
MN0  cn      CLK    VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0  cn      CLK    VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN1  cp      cn     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1  cp      cn     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
* select inverters
MN2  upb     UP     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2  upb     UP     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN3  dnb     DN     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3  dnb     DN     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
* pick = UP ? PREV : NEXT
MN4  pick    UP     PREV    VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4  pick    upb    PREV    VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN5  pick    upb    NEXT    VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5  pick    UP     NEXT    VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
* move = UP ? !DN : DN
MN6  move    UP     dnb     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6  move    upb    dnb     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN7  move    upb    DN      VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7  move    UP     DN      VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN8  moveb   move   VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8  moveb   move   VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
* din = move ? pick : s
MN9  din     move   pick    VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP9  din     moveb  pick    VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN10 din     moveb  s       VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 din     move   s       VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
* master latch: din in while CLK is low, mb = !(m RN), mf = !(mb SN)
MN11 m       cn     din     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 m       cp     din     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN12 mb      m      mstack  VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN13 mstack  RN     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP12 mb      m      VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP13 mb      RN     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN14 mf      mb     mfstack VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN15 mfstack SN     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP14 mf      mb     VDD     VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP15 mf      SN     VDD     VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN16 m       cp     mf      VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP16 m       cn     mf      VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* slave latch: mb in while CLK is high, s = !(sb SN), sf = !(s RN)
MN17 sb      cp     mb      VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP17 sb      cn     mb      VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN18 s       sb     sstack  VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN19 sstack  SN     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP18 s       sb     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MP19 s       SN     VDD     VBP sg13_lv_pmos m=1 w=0.63u l=0.13u ng=1
MN20 sf      s      sfstack VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN21 sfstack RN     VSS     VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP20 sf      s      VDD     VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP21 sf      RN     VDD     VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN22 sb      cn     sf      VBN sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP22 sb      cp     sf      VBP sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* outputs
MN23 QN      s      VSS     VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP23 QN      s      VDD     VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN24 Q       QN     VSS     VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP24 Q       QN     VDD     VBP sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
