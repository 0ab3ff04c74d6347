* bias_ring.sp : icvara_inv_1 FO4 ring frequency at codes 0 and 7
* ============================================================================

.param bias_code = 0

* p-well and nBuLay of the 44 cells, each cell's share in an island row as in
* the bias bench
.param cells     = 44
.param pwell_a   = {cells*1.44u*3.06u}
.param pwell_p   = {cells*2*1.44u}
.param nbulay_a  = {cells*1.44u*7.56u}

* supply and bias
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd*(1 - bias_code/33)}
vpwell  VBN 0 {vdd*bias_code/33}
xiso    VBN VBP VSS isolbox aw={pwell_a} pw={pwell_p} ab={nbulay_a} pb=1n

* ----------------------------------------------------------------------------
*  Eleven stages, each loaded to fan-out four
* ----------------------------------------------------------------------------

xstage0   r0   r1    VDD VSS VBP VBN icvara_inv_1
xload0a   r1   d0a   VDD VSS VBP VBN icvara_inv_1
xload0b   r1   d0b   VDD VSS VBP VBN icvara_inv_1
xload0c   r1   d0c   VDD VSS VBP VBN icvara_inv_1

xstage1   r1   r2    VDD VSS VBP VBN icvara_inv_1
xload1a   r2   d1a   VDD VSS VBP VBN icvara_inv_1
xload1b   r2   d1b   VDD VSS VBP VBN icvara_inv_1
xload1c   r2   d1c   VDD VSS VBP VBN icvara_inv_1

xstage2   r2   r3    VDD VSS VBP VBN icvara_inv_1
xload2a   r3   d2a   VDD VSS VBP VBN icvara_inv_1
xload2b   r3   d2b   VDD VSS VBP VBN icvara_inv_1
xload2c   r3   d2c   VDD VSS VBP VBN icvara_inv_1

xstage3   r3   r4    VDD VSS VBP VBN icvara_inv_1
xload3a   r4   d3a   VDD VSS VBP VBN icvara_inv_1
xload3b   r4   d3b   VDD VSS VBP VBN icvara_inv_1
xload3c   r4   d3c   VDD VSS VBP VBN icvara_inv_1

xstage4   r4   r5    VDD VSS VBP VBN icvara_inv_1
xload4a   r5   d4a   VDD VSS VBP VBN icvara_inv_1
xload4b   r5   d4b   VDD VSS VBP VBN icvara_inv_1
xload4c   r5   d4c   VDD VSS VBP VBN icvara_inv_1

xstage5   r5   r6    VDD VSS VBP VBN icvara_inv_1
xload5a   r6   d5a   VDD VSS VBP VBN icvara_inv_1
xload5b   r6   d5b   VDD VSS VBP VBN icvara_inv_1
xload5c   r6   d5c   VDD VSS VBP VBN icvara_inv_1

xstage6   r6   r7    VDD VSS VBP VBN icvara_inv_1
xload6a   r7   d6a   VDD VSS VBP VBN icvara_inv_1
xload6b   r7   d6b   VDD VSS VBP VBN icvara_inv_1
xload6c   r7   d6c   VDD VSS VBP VBN icvara_inv_1

xstage7   r7   r8    VDD VSS VBP VBN icvara_inv_1
xload7a   r8   d7a   VDD VSS VBP VBN icvara_inv_1
xload7b   r8   d7b   VDD VSS VBP VBN icvara_inv_1
xload7c   r8   d7c   VDD VSS VBP VBN icvara_inv_1

xstage8   r8   r9    VDD VSS VBP VBN icvara_inv_1
xload8a   r9   d8a   VDD VSS VBP VBN icvara_inv_1
xload8b   r9   d8b   VDD VSS VBP VBN icvara_inv_1
xload8c   r9   d8c   VDD VSS VBP VBN icvara_inv_1

xstage9   r9   r10   VDD VSS VBP VBN icvara_inv_1
xload9a   r10  d9a   VDD VSS VBP VBN icvara_inv_1
xload9b   r10  d9b   VDD VSS VBP VBN icvara_inv_1
xload9c   r10  d9c   VDD VSS VBP VBN icvara_inv_1

xstage10  r10  r0    VDD VSS VBP VBN icvara_inv_1
xload10a  r0   d10a  VDD VSS VBP VBN icvara_inv_1
xload10b  r0   d10b  VDD VSS VBP VBN icvara_inv_1
xload10c  r0   d10c  VDD VSS VBP VBN icvara_inv_1

* start
* r0 is held low through the operating point and let go at time 0, so the
* ring starts from one clean edge.
.ic v(r0)=0

.control
set num_threads=1

* two periods from the second rising edge of r0, which settles within 0.01 %
* of the next; 8 ns covers ss at 1.08 V and 125 C
foreach code 0 7
  alterparam bias_code=$code
  reset
  tran 5p 8n
  let half = 0.5 * v(vdd)[length(time) - 1]
  meas tran edge_first when v(r0)=$&half rise=2
  meas tran edge_last  when v(r0)=$&half rise=4
  let frequency = 2 / (edge_last - edge_first) / 1e9
  echo freq_b{$code}_ghz = $&frequency
end
.endc
.end
