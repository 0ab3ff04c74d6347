* bias.sp : icvara_inv_1 FO4 delay at every bias code
* ============================================================================

.param bias_code = 0
.param ramp      = 40p
.param start     = 0.2n
.param back      = 1.2n

* p-well and nBuLay of the nine cells, each cell's share in an island row:
* 1.44 by 3.06 um of p-well, its two 1.44 um edges to the NWell band, and
* 10.886 um2 of nBuLay with no edge of its own
.param cells     = 9
.param pwell_a   = {cells*1.44u*3.06u}
.param pwell_p   = {cells*2*1.44u}
.param nbulay_a  = {cells*1.44u*7.56u}

* supply and bias
* The code is bias_code, since signoff sets the corner's own code after the
* deck and the bench sweeps every code itself.
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd*(1 - bias_code/33)}
vpwell  VBN 0 {vdd*bias_code/33}
xiso    VBN VBP VSS isolbox aw={pwell_a} pw={pwell_p} ab={nbulay_a} pb=1n

* input ramp through a shaping stage that carries four loads itself
vin     in 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {back} {vdd} {back + ramp} 0)
xshape  in a  VDD VSS VBP VBN icvara_inv_1
xside1  a  s1 VDD VSS VBP VBN icvara_inv_1
xside2  a  s2 VDD VSS VBP VBN icvara_inv_1
xside3  a  s3 VDD VSS VBP VBN icvara_inv_1

* cell under test, fan-out of four
xdut    a  y  VDD VSS VBP VBN icvara_inv_1
xload1  y  z1 VDD VSS VBP VBN icvara_inv_1
xload2  y  z2 VDD VSS VBP VBN icvara_inv_1
xload3  y  z3 VDD VSS VBP VBN icvara_inv_1
xload4  y  z4 VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
echo > bias_delays.txt

* output rises on the first input edge and falls on the second
foreach code 0 1 2 3 4 5 6 7
  alterparam bias_code=$code
  reset
  tran 1p 2.2n
  let half = 0.5 * v(vdd)[length(time) - 1]
  meas tran delay_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  meas tran delay_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  let rise_ps = 1e12 * delay_rise
  let fall_ps = 1e12 * delay_fall
  echo rise_b{$code}_ps = $&rise_ps
  echo fall_b{$code}_ps = $&fall_ps
  echo $code $&rise_ps $&fall_ps >> bias_delays.txt
end
.endc
.end
