* ring_chain.sp : icvara_inv_1 stage delay in a chain at code 0
* ============================================================================

.param ramp = 50p

* supply and code 0 bias
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd}
vpwell  VBN 0 0

* input pulse
vin in 0 pwl(0 0 200p 0 {200p + ramp} {vdd} 1.2n {vdd} {1.2n + ramp} 0)

* chain, each stage loaded by one input
xshaper in    n0 VDD VSS VBP VBN icvara_inv_1
xstage1 n0    n1 VDD VSS VBP VBN icvara_inv_1
xstage2 n1    n2 VDD VSS VBP VBN icvara_inv_1
xstage3 n2    n3 VDD VSS VBP VBN icvara_inv_1
xstage4 n3    n4 VDD VSS VBP VBN icvara_inv_1
xload   n4    n5 VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
tran 1p 2.2n
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran delay_rise trig v(n2) val=$&half fall=1 targ v(n3) val=$&half rise=1
meas tran delay_fall trig v(n2) val=$&half rise=1 targ v(n3) val=$&half fall=1
let delay_ps = 1e12 * (delay_rise + delay_fall) / 2
echo stage_delay_ps = $&delay_ps
.endc
.end
