# =============================================================================
#  icvara_vbbspan_1.tcl : Vbb ladder span, 17 unit rppd segments in series
# =============================================================================
# Written by icvara.recipes.vbbspan (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_vbbspan_1.tcl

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
load icvara_vbbspan_1 -silent

property FIXED_BBOX  "0 0 12.000 7.560"
property LEFclass    "CORE"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_EXTBLOCK "1.580 1.505 11.700 3.540 0.300 4.020 11.700 6.055"
property MASKHINTS_PSD "0.000 1.600 12.000 5.960"

# supply rails
rect m1   0.000 -0.220 12.000 0.220
pin  VSS  m1   0.000 -0.220 12.000 0.220 inout ground
rect m1   0.000  3.560 12.000 4.000
pin  VDD  m1   0.000  3.560 12.000 4.000 inout power
rect m1   0.000  7.340 12.000 7.780
pin  VSS  m1   0.000  7.340 12.000 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 13.000 8.400
rect nwell  -0.920  1.530 12.920 6.030
rect pwell   0.000  0.000 12.000 1.530
rect pwell   0.000  6.030 12.000 7.560

# well labels
pin  VBP  nwell 5.900 4.805 6.100 5.005 inout power
text VBN  pwell 5.900 1.235 6.100 1.435
text VBN  pwell 5.900 6.125 6.100 6.325

# bias rails
rect m2   0.000 1.160 12.000 1.360
pin  VBN  m2   0.000 1.160 12.000 1.360 inout ground
rect m2   0.000 6.200 12.000 6.400
pin  VBN  m2   0.000 6.200 12.000 6.400 inout ground
rect m2   0.000 2.680 12.000 2.880
pin  VBP  m2   0.000 2.680 12.000 2.880 inout power
rect m2   0.000 4.680 12.000 4.880
pin  VBP  m2   0.000 4.680 12.000 4.880 inout power

# segments
rect poly  1.760 1.685  2.560 2.115
rect pres  1.760 2.115  2.560 2.930
rect poly  1.760 2.930  2.560 3.360
rect pc    1.830 1.755  2.490 1.915
rect m1    1.780 1.705  2.540 1.965
rect pc    1.830 3.130  2.490 3.290
rect m1    1.780 3.080  2.540 3.340
rect poly  3.040 1.685  3.840 2.115
rect pres  3.040 2.115  3.840 2.930
rect poly  3.040 2.930  3.840 3.360
rect pc    3.110 1.755  3.770 1.915
rect m1    3.060 1.705  3.820 1.965
rect pc    3.110 3.130  3.770 3.290
rect m1    3.060 3.080  3.820 3.340
rect poly  4.320 1.685  5.120 2.115
rect pres  4.320 2.115  5.120 2.930
rect poly  4.320 2.930  5.120 3.360
rect pc    4.390 1.755  5.050 1.915
rect m1    4.340 1.705  5.100 1.965
rect pc    4.390 3.130  5.050 3.290
rect m1    4.340 3.080  5.100 3.340
rect poly  5.600 1.685  6.400 2.115
rect pres  5.600 2.115  6.400 2.930
rect poly  5.600 2.930  6.400 3.360
rect pc    5.670 1.755  6.330 1.915
rect m1    5.620 1.705  6.380 1.965
rect pc    5.670 3.130  6.330 3.290
rect m1    5.620 3.080  6.380 3.340
rect poly  6.880 1.685  7.680 2.115
rect pres  6.880 2.115  7.680 2.930
rect poly  6.880 2.930  7.680 3.360
rect pc    6.950 1.755  7.610 1.915
rect m1    6.900 1.705  7.660 1.965
rect pc    6.950 3.130  7.610 3.290
rect m1    6.900 3.080  7.660 3.340
rect poly  8.160 1.685  8.960 2.115
rect pres  8.160 2.115  8.960 2.930
rect poly  8.160 2.930  8.960 3.360
rect pc    8.230 1.755  8.890 1.915
rect m1    8.180 1.705  8.940 1.965
rect pc    8.230 3.130  8.890 3.290
rect m1    8.180 3.080  8.940 3.340
rect poly  9.440 1.685 10.240 2.115
rect pres  9.440 2.115 10.240 2.930
rect poly  9.440 2.930 10.240 3.360
rect pc    9.510 1.755 10.170 1.915
rect m1    9.460 1.705 10.220 1.965
rect pc    9.510 3.130 10.170 3.290
rect m1    9.460 3.080 10.220 3.340
rect poly 10.720 1.685 11.520 2.115
rect pres 10.720 2.115 11.520 2.930
rect poly 10.720 2.930 11.520 3.360
rect pc   10.790 1.755 11.450 1.915
rect m1   10.740 1.705 11.500 1.965
rect pc   10.790 3.130 11.450 3.290
rect m1   10.740 3.080 11.500 3.340
rect poly 10.720 4.200 11.520 4.630
rect pres 10.720 4.630 11.520 5.445
rect poly 10.720 5.445 11.520 5.875
rect pc   10.790 4.270 11.450 4.430
rect m1   10.740 4.220 11.500 4.480
rect pc   10.790 5.645 11.450 5.805
rect m1   10.740 5.595 11.500 5.855
rect poly  9.440 4.200 10.240 4.630
rect pres  9.440 4.630 10.240 5.445
rect poly  9.440 5.445 10.240 5.875
rect pc    9.510 4.270 10.170 4.430
rect m1    9.460 4.220 10.220 4.480
rect pc    9.510 5.645 10.170 5.805
rect m1    9.460 5.595 10.220 5.855
rect poly  8.160 4.200  8.960 4.630
rect pres  8.160 4.630  8.960 5.445
rect poly  8.160 5.445  8.960 5.875
rect pc    8.230 4.270  8.890 4.430
rect m1    8.180 4.220  8.940 4.480
rect pc    8.230 5.645  8.890 5.805
rect m1    8.180 5.595  8.940 5.855
rect poly  6.880 4.200  7.680 4.630
rect pres  6.880 4.630  7.680 5.445
rect poly  6.880 5.445  7.680 5.875
rect pc    6.950 4.270  7.610 4.430
rect m1    6.900 4.220  7.660 4.480
rect pc    6.950 5.645  7.610 5.805
rect m1    6.900 5.595  7.660 5.855
rect poly  5.600 4.200  6.400 4.630
rect pres  5.600 4.630  6.400 5.445
rect poly  5.600 5.445  6.400 5.875
rect pc    5.670 4.270  6.330 4.430
rect m1    5.620 4.220  6.380 4.480
rect pc    5.670 5.645  6.330 5.805
rect m1    5.620 5.595  6.380 5.855
rect poly  4.320 4.200  5.120 4.630
rect pres  4.320 4.630  5.120 5.445
rect poly  4.320 5.445  5.120 5.875
rect pc    4.390 4.270  5.050 4.430
rect m1    4.340 4.220  5.100 4.480
rect pc    4.390 5.645  5.050 5.805
rect m1    4.340 5.595  5.100 5.855
rect poly  3.040 4.200  3.840 4.630
rect pres  3.040 4.630  3.840 5.445
rect poly  3.040 5.445  3.840 5.875
rect pc    3.110 4.270  3.770 4.430
rect m1    3.060 4.220  3.820 4.480
rect pc    3.110 5.645  3.770 5.805
rect m1    3.060 5.595  3.820 5.855
rect poly  1.760 4.200  2.560 4.630
rect pres  1.760 4.630  2.560 5.445
rect poly  1.760 5.445  2.560 5.875
rect pc    1.830 4.270  2.490 4.430
rect m1    1.780 4.220  2.540 4.480
rect pc    1.830 5.645  2.490 5.805
rect m1    1.780 5.595  2.540 5.855
rect poly  0.480 4.200  1.280 4.630
rect pres  0.480 4.630  1.280 5.445
rect poly  0.480 5.445  1.280 5.875
rect pc    0.550 4.270  1.210 4.430
rect m1    0.500 4.220  1.260 4.480
rect pc    0.550 5.645  1.210 5.805
rect m1    0.500 5.595  1.260 5.855

# series straps
rect m1   1.780 1.705  3.820 1.965
rect m1   3.060 3.080  5.100 3.340
rect m1   4.340 1.705  6.380 1.965
rect m1   5.620 3.080  7.660 3.340
rect m1   6.900 1.705  8.940 1.965
rect m1   8.180 3.080 10.220 3.340
rect m1   9.460 1.705 11.500 1.965
rect m1   9.460 5.595 11.500 5.855
rect m1   8.180 4.220 10.220 4.480
rect m1   6.900 5.595  8.940 5.855
rect m1   5.620 4.220  7.660 4.480
rect m1   4.340 5.595  6.380 5.855
rect m1   3.060 4.220  5.100 4.480
rect m1   1.780 5.595  3.820 5.855
rect m1   0.500 4.220  2.540 4.480

# jumper across the VDD rail
rect m1   11.015 3.090 11.225 3.380
rect m1   11.015 4.180 11.225 4.470
rect m2   11.015 3.090 11.225 4.470
rect via1 11.020 3.135 11.220 3.335
rect via1 11.020 4.225 11.220 4.425

# signal pins
pin  T    m1   1.780 3.080 2.540 3.340 inout signal
pin  B    m1   0.500 5.595 1.260 5.855 inout signal

# views
select top cell
gds write build/gds/icvara_vbbspan_1.gds
lef write build/lef/icvara_vbbspan_1.lef -pinonly
quit -noprompt
