* junction.sp : icvara_inv_1 well junction current at every bias code
* ============================================================================

.param bias_code = 0
.param level     = 0

* p-well and nBuLay of the cell, its share in an island row: 1.44 by 3.06 um
* of p-well, its two 1.44 um edges to the NWell band, and 10.886 um2 of
* nBuLay with no edge of its own
.param pwell_a   = {1.44u*3.06u}
.param pwell_p   = {2*1.44u}
.param nbulay_a  = {1.44u*7.56u}

* supply, bias and input level
* The code is bias_code, since signoff sets the corner's own code after the
* deck and the bench sweeps every code itself.
vsupply VDD 0 {vdd}
vground VSS 0 0
vnwell  VBP 0 {vdd*(1 - bias_code/33)}
vpwell  VBN 0 {vdd*bias_code/33}
vin     A   0 {level*vdd}
xiso    VBN VBP VSS isolbox aw={pwell_a} pw={pwell_p} ab={nbulay_a} pb=1n

xdut    A Y VDD VSS VBP VBN icvara_inv_1

.control
set num_threads=1
echo > junction_currents.txt

* current into the VBP source and out of the VBN source, in nA, both inputs
foreach code 0 1 2 3 4 5 6 7
  foreach state 0 1
    alterparam bias_code=$code
    alterparam level=$state
    reset
    op
    let nwell_na = 1e9 * i(vnwell)
    let pwell_na = -1e9 * i(vpwell)
    echo $code $state $&nwell_na $&pwell_na >> junction_currents.txt
  end
end
.endc
.end
