# =============================================================================
#  icvara_nand2_1.tcl : biased NAND2, NMOS stack below, one PMOS in each half
# =============================================================================
# Written by icvara.recipes.nand2 (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_nand2_1.tcl

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 class use} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

proc text {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}

drc off
load icvara_nand2_1 -silent

property FIXED_BBOX  "0 0 1.440 7.560"
property LEFclass    "CORE"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_PSD "0.000 1.600 1.440 5.960"

# supply rails
rect m1   0.000 -0.220 1.440 0.220
pin  VSS  m1   0.000 -0.220 1.440 0.220 inout ground
rect m1   0.000  3.560 1.440 4.000
pin  VDD  m1   0.000  3.560 1.440 4.000 inout power
rect m1   0.000  7.340 1.440 7.780
pin  VSS  m1   0.000  7.340 1.440 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 2.440 8.400
rect nwell  -0.920  1.530 2.360 6.030
rect pwell   0.000  0.000 1.440 1.530
rect pwell   0.000  6.030 1.440 7.560

# well labels
pin  VBP  nwell 0.620 4.805 0.820 5.005 inout power
text VBN  pwell 0.620 1.235 0.820 1.435
text VBN  pwell 0.620 6.125 0.820 6.325

# bias rails
rect m2   0.000 1.160 1.440 1.360
pin  VBN  m2   0.000 1.160 1.440 1.360 inout ground
rect m2   0.000 6.200 1.440 6.400
pin  VBN  m2   0.000 6.200 1.440 6.400 inout ground
rect m2   0.000 2.680 1.440 2.880
pin  VBP  m2   0.000 2.680 1.440 2.880 inout power
rect m2   0.000 4.680 1.440 4.880
pin  VBP  m2   0.000 4.680 1.440 4.880 inout power

# devices
rect ndiff 0.160 0.400 1.280 1.140
rect pdiff 0.470 2.400 1.280 3.520
rect pdiff 0.160 4.040 0.970 5.160
rect poly  0.810 0.220 0.940 3.700
rect poly  0.500 0.220 0.630 1.340
rect poly  0.270 1.210 0.630 1.340
rect poly  0.270 1.210 0.400 3.830
rect poly  0.270 3.700 0.630 3.830
rect poly  0.580 1.620 0.940 1.920
rect poly  0.500 3.700 0.630 5.530
rect poly  0.330 5.230 0.630 5.530

# metal1
rect m1   0.230 0.000 0.390 1.070
rect m1   0.540 2.490 0.700 3.780
rect m1   0.230 3.780 0.390 5.070
rect m1   1.025 0.470 1.235 3.380
rect m1   0.740 4.180 0.900 4.935
rect m1   0.740 4.180 1.235 4.470
rect m1   0.300 1.640 0.810 1.900
rect m1   0.300 5.250 0.660 5.510
rect m1   0.855 0.470 1.235 1.070

# contacts
rect ndc  0.230 0.470 0.390 1.070
rect ndc  1.050 0.470 1.210 1.070
rect pdc  0.540 2.490 0.700 3.430
rect pdc  1.050 2.625 1.210 3.225
rect pdc  0.230 4.130 0.390 5.070
rect pdc  0.740 4.335 0.900 4.935
rect pc   0.650 1.690 0.810 1.850
rect pc   0.400 5.300 0.560 5.460

# output jumper
rect m2   1.025 3.090 1.235 4.470
rect via1 1.030 3.135 1.230 3.335
rect via1 1.030 4.225 1.230 4.425

# signal pins
pin  A    m1   0.300 1.640 0.810 1.900 input  signal
pin  B    m1   0.300 5.250 0.660 5.510 input  signal
pin  Y    m1   0.855 0.470 1.235 1.070 output signal

# views
select top cell
gds write build/gds/icvara_nand2_1.gds
lef write build/lef/icvara_nand2_1.lef -pinonly
quit -noprompt
