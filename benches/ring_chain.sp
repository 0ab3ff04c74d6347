* ring_chain.sp : ring stage delays in a chain at code 0
* ============================================================================

.param ramp = 50p

* supply and code 0 bias
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd}
vpwell  VBN 0 0

* input pulse
vin in 0 pwl(0 0 200p 0 {200p + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)

* chain, each stage loaded by one input, timed stage by stage: an inverter
* between inverters (n1 to n2), the inverter ahead of the NAND2 (n2 to n3),
* the ring's NAND2 with B held high (n3 to n4) and the inverter after it (n4
* to n5)
xshaper in    n0 VDD VSS VBP VBN icvara_inv_1
xstage1 n0    n1 VDD VSS VBP VBN icvara_inv_1
xstage2 n1    n2 VDD VSS VBP VBN icvara_inv_1
xstage3 n2    n3 VDD VSS VBP VBN icvara_inv_1
xnand   n3 VDD n4 VDD VSS VBP VBN icvara_nand2_1
xstage5 n4    n5 VDD VSS VBP VBN icvara_inv_1
xstage6 n5    n6 VDD VSS VBP VBN icvara_inv_1
xload   n6    n7 VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
tran 1p 2.2n
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran inv_rise    trig v(n1) val=$&half fall=1 targ v(n2) val=$&half rise=1
meas tran inv_fall    trig v(n1) val=$&half rise=1 targ v(n2) val=$&half fall=1
meas tran before_rise trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1
meas tran before_fall trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1
meas tran nand_rise   trig v(n3) val=$&half fall=1 targ v(n4) val=$&half rise=1
meas tran nand_fall   trig v(n3) val=$&half rise=1 targ v(n4) val=$&half fall=1
meas tran after_rise  trig v(n4) val=$&half fall=1 targ v(n5) val=$&half rise=1
meas tran after_fall  trig v(n4) val=$&half rise=1 targ v(n5) val=$&half fall=1
let stage_ps  = 1e12 * (inv_rise + inv_fall) / 2
let before_ps = 1e12 * (before_rise + before_fall) / 2
let nand_ps   = 1e12 * (nand_rise + nand_fall) / 2
let after_ps  = 1e12 * (after_rise + after_fall) / 2
echo stage_delay_ps = $&stage_ps
echo before_delay_ps = $&before_ps
echo nand_delay_ps = $&nand_ps
echo after_delay_ps = $&after_ps
.endc
.end
