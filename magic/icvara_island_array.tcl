# =============================================================================
#  icvara_island_array.tcl : island test array, two double rows in the ring
# =============================================================================
# Written by icvara.recipes.island (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_island_array.tcl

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
gds readonly true
gds read build/gds/icvara_endcap_1.gds
gds read build/gds/icvara_tap_1.gds
gds read build/gds/icvara_inv_1.gds
gds read build/gds/icvara_corner_1.gds
gds read build/gds/icvara_wellcap_1.gds
load icvara_island_array -silent

property LEFclass    "BLOCK"
property MASKHINTS_PSD "-2.350 -0.360 -1.750 0.360"

# double rows
getcell icvara_endcap_1 0    child 0.000 0.000 parent 0.000 0.000
getcell icvara_tap_1    0    child 0.000 0.000 parent 0.480 0.000
getcell icvara_inv_1    0    child 0.000 0.000 parent 1.440 0.000
getcell icvara_inv_1    h    child 1.440 0.000 parent 2.880 0.000
getcell icvara_inv_1    0    child 0.000 0.000 parent 4.320 0.000
getcell icvara_inv_1    0    child 0.000 0.000 parent 5.760 0.000
getcell icvara_inv_1    h    child 1.440 0.000 parent 7.200 0.000
getcell icvara_tap_1    h    child 0.960 0.000 parent 8.640 0.000
getcell icvara_endcap_1 h    child 0.480 0.000 parent 9.600 0.000
getcell icvara_endcap_1 v    child 0.000 7.560 parent 0.000 7.560
getcell icvara_tap_1    v    child 0.000 7.560 parent 0.480 7.560
getcell icvara_inv_1    180  child 1.440 7.560 parent 1.440 7.560
getcell icvara_inv_1    180  child 1.440 7.560 parent 2.880 7.560
getcell icvara_inv_1    v    child 0.000 7.560 parent 4.320 7.560
getcell icvara_inv_1    v    child 0.000 7.560 parent 5.760 7.560
getcell icvara_inv_1    v    child 0.000 7.560 parent 7.200 7.560
getcell icvara_tap_1    180  child 0.960 7.560 parent 8.640 7.560
getcell icvara_endcap_1 180  child 0.480 7.560 parent 9.600 7.560

# ring rows
getcell icvara_corner_1  v    child 0.000 3.780 parent 0.000 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 0.480 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 0.960 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 1.440 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 1.920 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 2.400 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 2.880 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 3.360 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 3.840 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 4.320 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 4.800 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 5.280 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 5.760 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 6.240 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 6.720 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 7.200 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 7.680 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 8.160 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 8.640 -3.780
getcell icvara_wellcap_1 v    child 0.000 3.780 parent 9.120 -3.780
getcell icvara_corner_1  180  child 0.480 3.780 parent 9.600 -3.780
getcell icvara_corner_1  0    child 0.000 0.000 parent 0.000 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 0.480 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 0.960 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 1.440 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 1.920 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 2.400 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 2.880 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 3.360 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 3.840 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 4.320 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 4.800 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 5.280 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 5.760 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 6.240 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 6.720 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 7.200 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 7.680 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 8.160 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 8.640 15.120
getcell icvara_wellcap_1 0    child 0.000 0.000 parent 9.120 15.120
getcell icvara_corner_1  h    child 0.480 0.000 parent 9.600 15.120

# inverter pins
rect m1   1.740  1.640 2.100  1.900
pin  A0   m1   1.740  1.640 2.100  1.900 input  signal
rect m1   3.660  1.640 4.020  1.900
pin  A1   m1   3.660  1.640 4.020  1.900 input  signal
rect m1   4.620  1.640 4.980  1.900
pin  A2   m1   4.620  1.640 4.980  1.900 input  signal
rect m1   6.060  1.640 6.420  1.900
pin  A3   m1   6.060  1.640 6.420  1.900 input  signal
rect m1   7.980  1.640 8.340  1.900
pin  A4   m1   7.980  1.640 8.340  1.900 input  signal
rect m1   2.220 13.220 2.580 13.480
pin  A5   m1   2.220 13.220 2.580 13.480 input  signal
rect m1   3.660 13.220 4.020 13.480
pin  A6   m1   3.660 13.220 4.020 13.480 input  signal
rect m1   4.620 13.220 4.980 13.480
pin  A7   m1   4.620 13.220 4.980 13.480 input  signal
rect m1   6.060 13.220 6.420 13.480
pin  A8   m1   6.060 13.220 6.420 13.480 input  signal
rect m1   7.500 13.220 7.860 13.480
pin  A9   m1   7.500 13.220 7.860 13.480 input  signal
rect m1   2.295  1.650 2.505  2.050
pin  Y0   m1   2.295  1.650 2.505  2.050 output signal
rect m1   3.255  1.650 3.465  2.050
pin  Y1   m1   3.255  1.650 3.465  2.050 output signal
rect m1   5.175  1.650 5.385  2.050
pin  Y2   m1   5.175  1.650 5.385  2.050 output signal
rect m1   6.615  1.650 6.825  2.050
pin  Y3   m1   6.615  1.650 6.825  2.050 output signal
rect m1   7.575  1.650 7.785  2.050
pin  Y4   m1   7.575  1.650 7.785  2.050 output signal
rect m1   1.815 13.070 2.025 13.470
pin  Y5   m1   1.815 13.070 2.025 13.470 output signal
rect m1   3.255 13.070 3.465 13.470
pin  Y6   m1   3.255 13.070 3.465 13.470 output signal
rect m1   5.175 13.070 5.385 13.470
pin  Y7   m1   5.175 13.070 5.385 13.470 output signal
rect m1   6.615 13.070 6.825 13.470
pin  Y8   m1   6.615 13.070 6.825 13.470 output signal
rect m1   8.055 13.070 8.265 13.470
pin  Y9   m1   8.055 13.070 8.265 13.470 output signal

# VSS strap
rect m3   4.410 -4.000 4.710 19.120
rect m2   4.010 -0.145 4.710  0.145
rect via1 4.060 -0.100 4.260  0.100
rect via2 4.460 -0.100 4.660  0.100
rect m2   4.010  7.415 4.710  7.705
rect via1 4.060  7.460 4.260  7.660
rect via2 4.460  7.460 4.660  7.660
rect m2   4.010 14.975 4.710 15.265
rect via1 4.060 15.020 4.260 15.220
rect via2 4.460 15.020 4.660 15.220
pin  VSS  m3   4.410 18.820 4.710 19.120 inout ground

# VDD strap
rect m3   5.130 -4.000 5.430 19.120
rect m2   4.730 -3.925 5.430 -3.635
rect via1 4.780 -3.880 4.980 -3.680
rect via2 5.180 -3.880 5.380 -3.680
rect m2   4.730 18.755 5.430 19.045
rect via1 4.780 18.800 4.980 19.000
rect via2 5.180 18.800 5.380 19.000
rect m2   4.730  3.635 5.430  3.925
rect via1 4.780  3.680 4.980  3.880
rect via2 5.180  3.680 5.380  3.880
rect m2   4.730 11.195 5.430 11.485
rect via1 4.780 11.240 4.980 11.440
rect via2 5.180 11.240 5.380 11.440
pin  VDD  m3   5.130 18.820 5.430 19.120 inout power

# VBN strap
rect m3   5.850 -4.000 6.150 19.120
rect via2 5.900  1.160 6.100  1.360
rect via2 5.900  6.200 6.100  6.400
rect via2 5.900 13.760 6.100 13.960
rect via2 5.900  8.720 6.100  8.920
pin  VBN  m3   5.850 18.820 6.150 19.120 inout ground

# VBP strap
rect m3   6.570 -4.000 6.870 19.120
rect via2 6.620  2.680 6.820  2.880
rect via2 6.620  4.680 6.820  4.880
rect via2 6.620 12.240 6.820 12.440
rect via2 6.620 10.240 6.820 10.440
pin  VBP  m3   6.570 18.820 6.870 19.120 inout power

# substrate tie
rect m1    -2.350 -0.220  0.000 0.220
rect ptap  -2.200 -0.210 -1.900 0.210
rect ptapc -2.130 -0.080 -1.970 0.080

# views
select top cell
gds write build/gds/icvara_island_array.gds
lef write build/lef/icvara_island_array.lef -pinonly
quit -noprompt
