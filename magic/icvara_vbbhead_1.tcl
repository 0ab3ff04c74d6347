# =============================================================================
#  icvara_vbbhead_1.tcl : Vbb generator code-0 slice, ladder ends on the rails
# =============================================================================
# Written by icvara.recipes.vbbhead (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_vbbhead_1.tcl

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
load icvara_vbbhead_1 -silent

property FIXED_BBOX  "0 0 7.200 7.560"
property LEFclass    "CORE"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_EXTBLOCK "3.880 2.880 5.980 4.685"
property MASKHINTS_PSD "0.000 1.600 7.200 5.960"

# supply rails
rect m1   0.000 -0.220 7.200 0.220
pin  VSS  m1   0.000 -0.220 7.200 0.220 inout ground
rect m1   0.000  3.560 7.200 4.000
pin  VDD  m1   0.000  3.560 7.200 4.000 inout power
rect m1   0.000  7.340 7.200 7.780
pin  VSS  m1   0.000  7.340 7.200 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 8.200 8.400
rect nwell  -0.920  1.530 8.120 6.030
rect pwell   0.000  0.000 7.200 1.530
rect pwell   0.000  6.030 7.200 7.560

# well labels
pin  VBP  nwell 3.500 4.805 3.700 5.005 inout power
text VBN  pwell 3.500 1.235 3.700 1.435
text VBN  pwell 3.500 6.125 3.700 6.325

# bias rails
rect m2   0.000 1.160 7.200 1.360
pin  VBN  m2   0.000 1.160 7.200 1.360 inout ground
rect m2   0.000 6.200 7.200 6.400
pin  VBN  m2   0.000 6.200 7.200 6.400 inout ground
rect m2   0.000 2.680 7.200 2.880
pin  VBP  m2   0.000 2.680 7.200 2.880 inout power
rect m2   0.000 4.680 7.200 4.880
pin  VBP  m2   0.000 4.680 7.200 4.880 inout power

# select inverter
rect ndiff 0.300 0.400 1.110 1.140
rect pdiff 0.300 2.400 1.110 3.520
rect poly  0.640 0.220 0.770 3.700
rect poly  0.330 1.620 0.770 1.920

# pass devices
rect ndiff 1.320 0.400 4.680 1.140
rect pdiff 1.320 2.400 3.660 3.520
rect pdiff 1.320 4.040 3.660 5.160
rect poly  1.660 0.220 1.790 1.340
rect poly  2.170 0.220 2.300 1.340
rect poly  2.680 0.220 2.810 1.340
rect poly  3.190 0.220 3.320 1.340
rect poly  3.700 0.220 3.830 1.340
rect poly  4.210 0.220 4.340 1.340
rect poly  0.640 1.210 4.340 1.340
rect poly  1.660 2.115 1.790 5.340
rect poly  2.170 2.115 2.300 5.340
rect poly  2.680 2.115 2.810 5.340
rect poly  3.190 2.115 3.320 5.340
rect poly  0.950 2.030 1.250 2.330
rect poly  1.250 2.115 3.320 2.245

# ladder segments
rect poly 4.060 3.060 4.690 3.490
rect pres 4.060 3.490 4.690 4.075
rect poly 4.060 4.075 4.690 4.505
rect pc   4.130 3.130 4.620 3.290
rect m1   4.080 3.080 4.670 3.340
rect pc   4.130 4.275 4.620 4.435
rect m1   4.080 4.225 4.670 4.485
rect poly 5.170 3.060 5.800 3.490
rect pres 5.170 3.490 5.800 4.075
rect poly 5.170 4.075 5.800 4.505
rect pc   5.240 3.130 5.730 3.290
rect m1   5.190 3.080 5.780 3.340
rect pc   5.240 4.275 5.730 4.435
rect m1   5.190 4.225 5.780 4.485

# contacts
rect ndc  0.370 0.470 0.530 1.070
rect ndc  0.880 0.470 1.040 1.070
rect pdc  0.370 2.490 0.530 3.430
rect pdc  0.880 2.625 1.040 3.225
rect pc   0.400 1.690 0.560 1.850
rect pc   1.020 2.100 1.180 2.260
rect ndc  1.390 0.470 1.550 1.070
rect ndc  1.900 0.470 2.060 1.070
rect ndc  2.410 0.470 2.570 1.070
rect ndc  2.920 0.470 3.080 1.070
rect ndc  3.430 0.470 3.590 1.070
rect ndc  3.940 0.470 4.100 1.070
rect ndc  4.450 0.470 4.610 1.070
rect pdc  1.390 2.490 1.550 3.430
rect pdc  1.390 4.130 1.550 5.070
rect pdc  1.900 2.625 2.060 3.225
rect pdc  1.900 4.335 2.060 4.935
rect pdc  2.410 2.490 2.570 3.430
rect pdc  2.410 4.130 2.570 5.070
rect pdc  2.920 2.625 3.080 3.225
rect pdc  2.920 4.335 3.080 4.935
rect pdc  3.430 2.490 3.590 3.430
rect pdc  3.430 4.130 3.590 5.070

# select inverter metal1
rect m1   0.370 0.000 0.530 1.070
rect m1   0.370 2.490 0.530 3.780
rect m1   0.855 0.470 1.065 3.225
rect m1   0.300 1.640 0.660 1.900
rect m1   0.855 2.050 1.230 2.310

# pass NMOS metal1
rect m1   1.390 0.470 1.550 1.405
rect m1   1.365 1.115 1.575 1.405
rect m1   1.900 0.000 2.060 1.870
rect m1   2.410 0.470 2.570 1.405
rect m1   2.385 1.115 2.595 1.405
rect m1   2.920 0.000 3.080 1.870
rect m1   3.430 0.470 3.590 1.405
rect m1   3.405 1.115 3.615 1.405
rect m1   3.940 0.000 4.100 1.870
rect m1   4.450 0.470 4.610 1.405
rect m1   4.425 1.115 4.635 1.405
rect m1   1.900 1.610 5.780 1.870
rect m1   5.100 1.610 5.780 3.340

# pass PMOS metal1
rect m1   1.390 2.490 1.550 3.780
rect m1   1.390 3.780 1.550 5.070
rect m1   1.900 2.625 2.060 3.225
rect m1   1.900 4.335 2.060 4.935
rect m1   1.875 2.635 2.085 2.925
rect m1   1.875 4.635 2.085 4.925
rect m1   2.410 2.490 2.570 3.780
rect m1   2.410 3.780 2.570 5.070
rect m1   2.920 2.625 3.080 3.225
rect m1   2.920 4.335 3.080 4.935
rect m1   2.895 2.635 3.105 2.925
rect m1   2.895 4.635 3.105 4.925
rect m1   3.430 2.490 3.590 3.780
rect m1   3.430 3.780 3.590 5.070
rect m1   3.430 4.225 4.080 4.485
rect m1   4.080 3.780 4.670 4.485

# ladder pins
rect m1   5.100 4.225 5.780 4.485

# vias
rect via1 1.370 1.160 1.570 1.360
rect via1 2.390 1.160 2.590 1.360
rect via1 3.410 1.160 3.610 1.360
rect via1 4.430 1.160 4.630 1.360
rect via1 1.880 2.680 2.080 2.880
rect via1 1.880 4.680 2.080 4.880
rect via1 2.900 2.680 3.100 2.880
rect via1 2.900 4.680 3.100 4.880

# signal pins
pin  SEL  m1   0.300 1.640 0.660 1.900 input signal
pin  PB   m1   4.080 3.080 4.670 3.340 inout signal
pin  NT   m1   5.100 4.225 5.780 4.485 inout signal

# views
select top cell
gds write build/gds/icvara_vbbhead_1.gds
lef write build/lef/icvara_vbbhead_1.lef -pinonly
quit -noprompt
