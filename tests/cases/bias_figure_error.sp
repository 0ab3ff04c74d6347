* bias_figure_error.sp : a deck that names an undefined parameter
* ============================================================================

* nocode is defined nowhere, so ngspice stops on the n-well source.
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd*(1 - nocode/33)}
vpwell  VBN 0 0
vin     A   0 0
xdut    A Y VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
op
echo freq_b0_ghz = 1
echo freq_b7_ghz = 1
.endc
.end
