* bias_figure_failed_measure.sp : a ring measure that never triggers
* ============================================================================

* The input is held low, so Y never falls and the measure fails.
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd}
vpwell  VBN 0 0
vin     A   0 0
xdut    A Y VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
tran 10p 0.2n
meas tran edge_first when v(y)=0.6 fall=1
let frequency = 1 / edge_first / 1e9
echo freq_b0_ghz = $&frequency
echo freq_b7_ghz = $&frequency
.endc
.end
