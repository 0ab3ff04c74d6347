* vbbslice.sp : Vbb generator taps and pass devices at every bias code
* ============================================================================

* island nBuLay box, load current on each bias net
.param island_l  = 17.12u
.param island_w  = 62.00u
.param bias_code = 0
.param load      = 1u

* supply, bias loads and island isolation
* The code is bias_code, since signoff sets the corner's own code after the
* deck and the bench sweeps every code itself.
vsupply VDD 0 {vdd}
vground VSS 0 0
iloadp  VBP 0 {load}
iloadn  VBN 0 {load}
xiso    VBN VBP VSS isolbox l={island_l} w={island_w}

* one-hot selects, code 0 on the head
vsel0 sel0 0 {bias_code == 0 ? vdd : 0}
vsel1 sel1 0 {bias_code == 1 ? vdd : 0}
vsel2 sel2 0 {bias_code == 2 ? vdd : 0}
vsel3 sel3 0 {bias_code == 3 ? vdd : 0}
vsel4 sel4 0 {bias_code == 4 ? vdd : 0}
vsel5 sel5 0 {bias_code == 5 ? vdd : 0}
vsel6 sel6 0 {bias_code == 6 ? vdd : 0}
vsel7 sel7 0 {bias_code == 7 ? vdd : 0}

* own bias pin of the head and each slice, to read its well current
vbp0 VBP bp0 0
vbp1 VBP bp1 0
vbp2 VBP bp2 0
vbp3 VBP bp3 0
vbp4 VBP bp4 0
vbp5 VBP bp5 0
vbp6 VBP bp6 0
vbp7 VBP bp7 0
vbn0 VBN bn0 0
vbn1 VBN bn1 0
vbn2 VBN bn2 0
vbn3 VBN bn3 0
vbn4 VBN bn4 0
vbn5 VBN bn5 0
vbn6 VBN bn6 0
vbn7 VBN bn7 0

* ladder: P taps p1 to p8 down from VDD, N taps n1 to n8 up from VSS
xhead   sel0 p1    n1    VDD VSS bp0 bn0 icvara_vbbhead_1
xslice1 sel1 p1 p2 n2 n1 VDD VSS bp1 bn1 icvara_vbbslice_1
xslice2 sel2 p2 p3 n3 n2 VDD VSS bp2 bn2 icvara_vbbslice_1
xslice3 sel3 p3 p4 n4 n3 VDD VSS bp3 bn3 icvara_vbbslice_1
xslice4 sel4 p4 p5 n5 n4 VDD VSS bp4 bn4 icvara_vbbslice_1
xslice5 sel5 p5 p6 n6 n5 VDD VSS bp5 bn5 icvara_vbbslice_1
xslice6 sel6 p6 p7 n7 n6 VDD VSS bp6 bn6 icvara_vbbslice_1
xslice7 sel7 p7 p8 n8 n7 VDD VSS bp7 bn7 icvara_vbbslice_1
xspan   p8 n8          VDD VSS VBP VBN icvara_vbbspan_1

.control
set num_threads=1
echo > vbbslice_taps.txt

* per code and load: supply, bias nets and selected taps in V, the selected
* pass devices' drop in mV and current in uA, the off pins' current in nA,
* the supply current in uA
* The off pins' current is summed by size, since the off PMOS pins feed VBP
* while the off NMOS pins draw from VBN.
foreach code 0 1 2 3 4 5 6 7
  foreach microamps 1 3
    alterparam bias_code=$code
    alterparam load={$microamps}u
    reset
    op
    if $code = 0
      let ptap = v(vdd)
      let ntap = v(vss)
    else
      let ptap = v(p$code)
      let ntap = v(n$code)
    end
    let pdrop_mv = 1e3 * (ptap - v(vbp))
    let ndrop_mv = 1e3 * (ntap - v(vbn))
    let ppass_ua = -1e6 * i(vbp$code)
    let npass_ua = -1e6 * i(vbn$code)
    let off_na = 0
    foreach slice 0 1 2 3 4 5 6 7
      if $slice <> $code
        let off_na = off_na + 1e9 * (abs(i(vbp$slice)) + abs(i(vbn$slice)))
      end
    end
    let supply_ua = -1e6 * i(vsupply)
    echo $code $microamps $&v(vdd) $&v(vbp) $&v(vbn) $&ptap $&ntap $&pdrop_mv $&ndrop_mv $&ppass_ua $&npass_ua $&off_na $&supply_ua >> vbbslice_taps.txt
  end
end
.endc
.end
