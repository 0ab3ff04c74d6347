# =============================================================================
#  icvara_inv_2.tcl : biased inverter, X2 drive, one NMOS and one PMOS a half
# =============================================================================
# Written by icvara.recipes.inv2 (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_inv_2.tcl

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
load icvara_inv_2 -silent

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
rect ndiff 0.300 0.400 1.110 1.140
rect pdiff 0.300 2.400 1.110 3.520
rect ndiff 0.300 6.420 1.110 7.160
rect pdiff 0.300 4.040 1.110 5.160
rect poly  0.640 0.220 0.770 7.340
rect poly  0.330 1.620 0.770 1.920

# metal1
rect m1   0.370 0.000 0.530 1.070
rect m1   0.370 2.490 0.530 3.780
rect m1   0.855 0.470 1.065 3.380
rect m1   0.370 6.490 0.530 7.560
rect m1   0.370 3.780 0.530 5.070
rect m1   0.855 4.180 1.065 7.090
rect m1   0.300 1.640 0.660 1.900

# contacts
rect ndc  0.370 0.470 0.530 1.070
rect ndc  0.880 0.470 1.040 1.070
rect pdc  0.370 2.490 0.530 3.430
rect pdc  0.880 2.625 1.040 3.225
rect ndc  0.370 6.490 0.530 7.090
rect ndc  0.880 6.490 1.040 7.090
rect pdc  0.370 4.130 0.530 5.070
rect pdc  0.880 4.335 1.040 4.935
rect pc   0.400 1.690 0.560 1.850

# output jumper
rect m2   0.855 3.090 1.065 4.470
rect via1 0.860 3.135 1.060 3.335
rect via1 0.860 4.225 1.060 4.425

# signal pins
pin  A    m1   0.300 1.640 0.660 1.900 input  signal
pin  Y    m1   0.855 0.470 1.065 3.135 output signal
pin  Y    m1   0.855 4.425 1.065 7.090 output signal

# views
select top cell
gds write build/gds/icvara_inv_2.gds
lef write build/lef/icvara_inv_2.lef -pinonly
quit -noprompt
