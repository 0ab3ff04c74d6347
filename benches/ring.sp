* ring.sp : bias ring block frequency and generated bias at every code
* ============================================================================

* island nBuLay box, start-up ramp, code schedule
.param island_l = 17.12u
.param island_w = 62.00u
.param ramp     = 20p
.param first    = 18n
.param dwell    = 14n

* KLU factors the extracted block's matrix, which its coupling capacitors
* make dense, about five times faster than Sparse 1.3 with the same result.
.option klu

* block and island isolation
* VBP and VBN are inner nets of the block, labelled in its top cell, so the
* isolbox is joined to them by their instance path.
xdut VDD VSS EN code7 code6 code5 code4 code3 code2 code1 code0 OUT icvara_biasring
xiso xdut.vbn xdut.vbp VSS isolbox l={island_l} w={island_w}

* supply, enable and code
* Every source ramps up from 0 V together, EN with them, which starts the
* ring.  The one-hot code then steps from 0 to 7 on CODE[7:0], code 0 for the
* first span and every other code for one dwell, and the block's own
* generator drives VBP and VBN.
vsupply VDD   0 pwl(0 0 {ramp} {vdd})
vground VSS   0 0
venable EN    0 pwl(0 0 {ramp} {vdd})
vcode0  code0 0 pwl(0 0 {ramp} {vdd} {first} {vdd} {first + ramp} 0)
vcode1  code1 0 pwl(0 0 {first} 0 {first + ramp} {vdd}
+                   {first + dwell} {vdd} {first + dwell + ramp} 0)
vcode2  code2 0 pwl(0 0 {first + dwell} 0 {first + dwell + ramp} {vdd}
+                   {first + 2*dwell} {vdd} {first + 2*dwell + ramp} 0)
vcode3  code3 0 pwl(0 0 {first + 2*dwell} 0 {first + 2*dwell + ramp} {vdd}
+                   {first + 3*dwell} {vdd} {first + 3*dwell + ramp} 0)
vcode4  code4 0 pwl(0 0 {first + 3*dwell} 0 {first + 3*dwell + ramp} {vdd}
+                   {first + 4*dwell} {vdd} {first + 4*dwell + ramp} 0)
vcode5  code5 0 pwl(0 0 {first + 4*dwell} 0 {first + 4*dwell + ramp} {vdd}
+                   {first + 5*dwell} {vdd} {first + 5*dwell + ramp} 0)
vcode6  code6 0 pwl(0 0 {first + 5*dwell} 0 {first + 5*dwell + ramp} {vdd}
+                   {first + 6*dwell} {vdd} {first + 6*dwell + ramp} 0)
vcode7  code7 0 pwl(0 0 {first + 6*dwell} 0 {first + 6*dwell + ramp} {vdd})

.control
set num_threads=1
set wr_singlescale
echo > ring_codes.txt

* Schedule, given to the sources: code 0 waits 10 ns from power-up, every
* later code 7 ns from its step, before its five periods, and the rest of a
* span holds six periods down to 0.86 GHz.  The 3 ps step moved the tt code-0
* frequency by 0.03 % against 2 ps and takes 40 % less time.
let first   = 18n
let dwell   = 14n
let startup = 10n
let settle  = 7n
let stop    = first + 7 * dwell
alterparam first = $&first
alterparam dwell = $&dwell
reset
tran 3p $&stop

let supply = v(vdd)[length(time) - 1]
let half   = 0.5 * supply
echo vdd $&supply >> ring_codes.txt

* five periods at OUT and the mean bias over them, each code
foreach code 0 1 2 3 4 5 6 7
  let k = $code
  if k = 0
    let start = startup
    let limit = first
  else
    let start = first + (k - 1) * dwell + settle
    let limit = first + k * dwell
  end
  meas tran edge_first when v(out)=$&half rise=1 td=$&start
  meas tran edge_last  when v(out)=$&half rise=6 td=$&start
  let frequency = 5 / (edge_last - edge_first) / 1e9
  meas tran bias_p avg v(xdut.vbp) from=$&edge_first to=$&edge_last
  meas tran bias_n avg v(xdut.vbn) from=$&edge_first to=$&edge_last
  echo freq_b{$code}_ghz = $&frequency
  if edge_last < limit
    echo $code $&frequency $&bias_p $&bias_n >> ring_codes.txt
  else
    echo $code past_dwell >> ring_codes.txt
  end
end

* bias waveforms of the run, from which the post script takes the step from
* code 3 to code 4
wrdata ring_step.txt v(code4) v(code5) v(xdut.vbp) v(xdut.vbn) v(out)
.endc
.end
