* ring.sp : bias ring block frequency at every bias code
* ============================================================================

* island nBuLay box, start-up ramp
.param island_l  = 17.12u
.param island_w  = 14.00u
.param ramp      = 20p
.param bias_code = 0

* block and island isolation
xdut VDD VSS VBP VBN EN OUT icvara_biasring
xiso VBN VBP VSS isolbox l={island_l} w={island_w}

* supply and bias
* Every source ramps up from 0 V together, EN with them, which starts the
* ring.  An initial condition on OUT would not pass back through the buffer,
* and the inner nets of an extracted block may not be reachable.  The code is
* bias_code, since signoff sets the corner's own code after the deck.
vsupply VDD 0 pwl(0 0 {ramp} {vdd})
vground VSS 0 0
vnwell  VBP 0 pwl(0 0 {ramp} {vdd*(1 - bias_code/33)})
vpwell  VBN 0 pwl(0 0 {ramp} {vdd*bias_code/33})
venable EN  0 pwl(0 0 {ramp} {vdd})

.control
set num_threads=1
echo > ring_frequencies.txt

* five periods after 2 ns of start-up, codes 0 to 7
foreach code 0 1 2 3 4 5 6 7
  alterparam bias_code=$code
  reset
  tran 2p 12n
  let half = 0.5 * v(vdd)[length(time) - 1]
  meas tran edge_first when v(out)=$&half rise=1 td=2n
  meas tran edge_last  when v(out)=$&half rise=6 td=2n
  let frequency = 5 / (edge_last - edge_first) / 1e9
  echo freq_b{$code}_ghz = $&frequency
  echo $code $&frequency >> ring_frequencies.txt
end
.endc
.end
