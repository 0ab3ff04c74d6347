# =============================================================================
#  icvara_tap_1.tcl : bias tap, ntap1 to VBP and p-tap to VBN
# =============================================================================
# Written by icvara.recipes.tap (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_tap_1.tcl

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
load icvara_tap_1 -silent

property FIXED_BBOX  "0 0 0.960 7.560"
property LEFclass    "CORE WELLTAP"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_PSD "0.155 0.250 0.805 0.970 0.155 6.590 0.805 7.310"

# supply rails
rect m1   0.000 -0.220 0.960 0.220
pin  VSS  m1   0.000 -0.220 0.960 0.220 inout ground
rect m1   0.000  3.560 0.960 4.000
pin  VDD  m1   0.000  3.560 0.960 4.000 inout power
rect m1   0.000  7.340 0.960 7.780
pin  VSS  m1   0.000  7.340 0.960 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 1.960 8.400
rect nwell  -0.920  1.530 1.880 6.030
rect pwell   0.000  0.000 0.960 1.530
rect pwell   0.000  6.030 0.960 7.560

# well labels
pin  VBP  nwell 0.380 4.805 0.580 5.005 inout power
text VBN  pwell 0.380 1.235 0.580 1.435
text VBN  pwell 0.380 6.125 0.580 6.325

# bias rails
rect m2   0.000 1.160 0.960 1.360
pin  VBN  m2   0.000 1.160 0.960 1.360 inout ground
rect m2   0.000 6.200 0.960 6.400
pin  VBN  m2   0.000 6.200 0.960 6.400 inout ground
rect m2   0.000 2.680 0.960 2.880
pin  VBP  m2   0.000 2.680 0.960 2.880 inout power
rect m2   0.000 4.680 0.960 4.880
pin  VBP  m2   0.000 4.680 0.960 4.880 inout power

# ntap1 to the VBP rails
rect ntap  0.330 2.400 0.630 2.820
rect ntapc 0.400 2.530 0.560 2.690
rect m1    0.330 2.480 0.630 2.930
rect via1  0.380 2.680 0.580 2.880
rect ntap  0.330 4.740 0.630 5.160
rect ntapc 0.400 4.870 0.560 5.030
rect m1    0.330 4.630 0.630 5.080
rect via1  0.380 4.680 0.580 4.880

# p-taps to the VBN rails
rect ptap  0.330 0.400 0.630 0.820
rect ptapc 0.400 0.530 0.560 0.690
rect m1    0.330 0.480 0.630 1.410
rect via1  0.380 1.160 0.580 1.360
rect ptap  0.330 6.740 0.630 7.160
rect ptapc 0.400 6.870 0.560 7.030
rect m1    0.330 6.150 0.630 7.080
rect via1  0.380 6.200 0.580 6.400

# views
select top cell
gds write build/gds/icvara_tap_1.gds
lef write build/lef/icvara_tap_1.lef -pinonly
quit -noprompt
