* ring_chain_loaded.sp : ring stages in a chain with the block's loads
* ============================================================================

* Wiring capacitance of each ring net beyond the cells' own, and the input
* pin of the icvara_inv_2 driver on stage10. The test sets them from the
* extracted block and the Liberty, and with all of them at 0 the deck is a
* bare chain.
.param wire0      = 0
.param wire1      = 0
.param wire2      = 0
.param wire3      = 0
.param wire4      = 0
.param wire5      = 0
.param wire6      = 0
.param wire7      = 0
.param wire8      = 0
.param wire9      = 0
.param wire10     = 0
.param driver_pin = 0

* supply and code 0 bias
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd}
vpwell  VBN 0 0

* input pulse
vin in 0 pwl(0 0 200p 0 250p {vdd} 1.5n {vdd} 1.55n 0)

xshaper in start VDD VSS VBP VBN icvara_inv_1

* first lap, the NAND2 with B held high as stage0
* Its stage10 drives the second lap, so every measured stage sees the input
* edge that it sees in the ring.
xa0   start VDD a0 VDD VSS VBP VBN icvara_nand2_1
ca0   a0    0    {wire0}
xa1   a0    a1   VDD VSS VBP VBN icvara_inv_1
ca1   a1    0    {wire1}
xa2   a1    a2   VDD VSS VBP VBN icvara_inv_1
ca2   a2    0    {wire2}
xa3   a2    a3   VDD VSS VBP VBN icvara_inv_1
ca3   a3    0    {wire3}
xa4   a3    a4   VDD VSS VBP VBN icvara_inv_1
ca4   a4    0    {wire4}
xa5   a4    a5   VDD VSS VBP VBN icvara_inv_1
ca5   a5    0    {wire5}
xa6   a5    a6   VDD VSS VBP VBN icvara_inv_1
ca6   a6    0    {wire6}
xa7   a6    a7   VDD VSS VBP VBN icvara_inv_1
ca7   a7    0    {wire7}
xa8   a7    a8   VDD VSS VBP VBN icvara_inv_1
ca8   a8    0    {wire8}
xa9   a8    a9   VDD VSS VBP VBN icvara_inv_1
ca9   a9    0    {wire9}
xa10  a9    a10  VDD VSS VBP VBN icvara_inv_1
ca10  a10   0    {wire10}
cadrv a10   0    {driver_pin}

* second lap, measured from a10 to b10
xb0   a10   VDD b0 VDD VSS VBP VBN icvara_nand2_1
cb0   b0    0    {wire0}
xb1   b0    b1   VDD VSS VBP VBN icvara_inv_1
cb1   b1    0    {wire1}
xb2   b1    b2   VDD VSS VBP VBN icvara_inv_1
cb2   b2    0    {wire2}
xb3   b2    b3   VDD VSS VBP VBN icvara_inv_1
cb3   b3    0    {wire3}
xb4   b3    b4   VDD VSS VBP VBN icvara_inv_1
cb4   b4    0    {wire4}
xb5   b4    b5   VDD VSS VBP VBN icvara_inv_1
cb5   b5    0    {wire5}
xb6   b5    b6   VDD VSS VBP VBN icvara_inv_1
cb6   b6    0    {wire6}
xb7   b6    b7   VDD VSS VBP VBN icvara_inv_1
cb7   b7    0    {wire7}
xb8   b7    b8   VDD VSS VBP VBN icvara_inv_1
cb8   b8    0    {wire8}
xb9   b8    b9   VDD VSS VBP VBN icvara_inv_1
cb9   b9    0    {wire9}
xb10  b9    b10  VDD VSS VBP VBN icvara_inv_1
cb10  b10   0    {wire10}
cbdrv b10   0    {driver_pin}

* third lap's stage0 as the load on b10
xc0   b10   VDD c0 VDD VSS VBP VBN icvara_nand2_1
cc0   c0    0    {wire0}

.control
set num_threads=1
tran 1p 4n
let half = 0.5 * v(vdd)[length(time) - 1]

* one rising and one falling pass of the second lap make a ring period
meas tran lap_rise trig v(a10) val=$&half rise=1 targ v(b10) val=$&half fall=1
meas tran lap_fall trig v(a10) val=$&half fall=1 targ v(b10) val=$&half rise=1
let frequency = 1e-9 / (lap_rise + lap_fall)
echo chain_ghz = $&frequency
.endc
.end
