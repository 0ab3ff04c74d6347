* kit_compare.sp : icvara_inv_1 against sg13g2_inv_1, delay and leakage
* ============================================================================

* ramp and load of the Liberty table point [1][1]
.param ramp  = 0.161n
.param load  = 0.0234p
.param start = 0.1n
.param back  = 1.0n

* icvara_inv_1 at code 0, on supplies of its own
xicvara ai yi VDDI VSSI VBP VBN icvara_inv_1
vvddi   VDDI 0 {vdd}
vvssi   VSSI 0 0
vvbp    VBP  0 {vdd}
vvbn    VBN  0 0
cloadi  yi   0 {load}

* sg13g2_inv_1, bodies tied inside the cell to VDD and VSS
xkit    yk ak VDDK VSSK sg13g2_inv_1
vvddk   VDDK 0 {vdd}
vvssk   VSSK 0 0
cloadk  yk   0 {load}

* one driver for both inputs
* vhold sets the input level for the operating points and stays at 0 V for the
* transient.  The zero-volt sources split the driver's current by cell.
vhold   hold 0 0
vin     in hold pwl(0 0 {start} 0 {start + ramp} {vdd} {back} {vdd} {back + ramp} 0)
vai     in ai 0
vak     in ak 0

.control
set num_threads=1

* leakage, input low then high
op
let high = v(vddi)
let leak_icvara = -(v(vddi)*i(vvddi) + v(vssi)*i(vvssi) + v(vbp)*i(vvbp) + v(vbn)*i(vvbn)) + v(ai)*i(vai)
let leak_kit    = -(v(vddk)*i(vvddk) + v(vssk)*i(vvssk)) + v(ak)*i(vak)
let leak_icvara_a0_pw = 1e12 * leak_icvara
let leak_kit_a0_pw    = 1e12 * leak_kit
echo leak_icvara_a0_pw = $&leak_icvara_a0_pw
echo leak_kit_a0_pw = $&leak_kit_a0_pw
let input_low_v = v(in)
echo input_low_v = $&input_low_v

alter vhold dc = $&high
op
let leak_icvara = -(v(vddi)*i(vvddi) + v(vssi)*i(vvssi) + v(vbp)*i(vvbp) + v(vbn)*i(vvbn)) + v(ai)*i(vai)
let leak_kit    = -(v(vddk)*i(vvddk) + v(vssk)*i(vvssk)) + v(ak)*i(vak)
let leak_icvara_a1_pw = 1e12 * leak_icvara
let leak_kit_a1_pw    = 1e12 * leak_kit
echo leak_icvara_a1_pw = $&leak_icvara_a1_pw
echo leak_kit_a1_pw = $&leak_kit_a1_pw
let input_high_v = v(in)
echo input_high_v = $&input_high_v
alter vhold dc = 0

* delay at 50 %, output falls first
tran 1p 2n
let half = 0.5 * v(vddi)[length(time) - 1]
let low  = 0.2 * v(vddi)[length(time) - 1]
let top  = 0.8 * v(vddi)[length(time) - 1]
meas tran slew_in   trig v(in) val=$&low rise=1 targ v(in) val=$&top rise=1
meas tran fall_icvara trig v(in) val=$&half rise=1 targ v(yi) val=$&half fall=1
meas tran rise_icvara trig v(in) val=$&half fall=1 targ v(yi) val=$&half rise=1
meas tran fall_kit    trig v(in) val=$&half rise=1 targ v(yk) val=$&half fall=1
meas tran rise_kit    trig v(in) val=$&half fall=1 targ v(yk) val=$&half rise=1
meas tran end_icvara  find v(yi) at=1.95n
meas tran end_kit     find v(yk) at=1.95n

let slew_in_ps     = 1e12 * slew_in
let fall_icvara_ps = 1e12 * fall_icvara
let rise_icvara_ps = 1e12 * rise_icvara
let fall_kit_ps    = 1e12 * fall_kit
let rise_kit_ps    = 1e12 * rise_kit
echo slew_in_ps = $&slew_in_ps
echo fall_icvara_ps = $&fall_icvara_ps
echo rise_icvara_ps = $&rise_icvara_ps
echo fall_kit_ps = $&fall_kit_ps
echo rise_kit_ps = $&rise_kit_ps
echo end_icvara_v = $&end_icvara
echo end_kit_v = $&end_kit
quit
.endc
.end
