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

proc cut {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    erase $layer
}

proc text {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}

drc off
load icvara_vbbspan_1 -silent

property FIXED_BBOX  "0 0 20.640 7.560"
property LEFclass    "CORE"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_EXTBLOCK "0.270 2.880 11.250 4.685 12.735 2.880 20.385 4.685"
property MASKHINTS_PSD "0.000 1.600 11.520 5.960 12.480 1.600 20.640 5.960 11.675 0.250 12.325 0.970 11.675 6.590 12.325 7.310"

# supply rails
rect m1   0.000 -0.220 20.640 0.220
pin  VSS  m1   0.000 -0.220 20.640 0.220 inout ground
rect m1   0.000  3.560 20.640 4.000
pin  VDD  m1   0.000  3.560 20.640 4.000 inout power
rect m1   0.000  7.340 20.640 7.780
pin  VSS  m1   0.000  7.340 20.640 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 21.640 8.400
rect nwell  -0.920  1.530 21.560 6.030
rect pwell   0.000  0.000 20.640 1.530
rect pwell   0.000  6.030 20.640 7.560

# well labels
pin  VBP  nwell 10.220 4.805 10.420 5.005 inout power
text VBN  pwell 10.220 1.235 10.420 1.435
text VBN  pwell 10.220 6.125 10.420 6.325

# bias rails
rect m2   0.000 1.160 20.640 1.360
pin  VBN  m2   0.000 1.160 20.640 1.360 inout ground
rect m2   0.000 6.200 20.640 6.400
pin  VBN  m2   0.000 6.200 20.640 6.400 inout ground
rect m2   0.000 2.680 20.640 2.880
pin  VBP  m2   0.000 2.680 20.640 2.880 inout power
rect m2   0.000 4.680 20.640 4.880
pin  VBP  m2   0.000 4.680 20.640 4.880 inout power

# segments
rect poly  0.450 3.060  1.080 3.490
rect pres  0.450 3.490  1.080 4.075
rect poly  0.450 4.075  1.080 4.505
rect pc    0.520 3.130  1.010 3.290
rect m1    0.470 3.080  1.060 3.340
rect pc    0.520 4.275  1.010 4.435
rect m1    0.470 4.225  1.060 4.485
rect poly  1.560 3.060  2.190 3.490
rect pres  1.560 3.490  2.190 4.075
rect poly  1.560 4.075  2.190 4.505
rect pc    1.630 3.130  2.120 3.290
rect m1    1.580 3.080  2.170 3.340
rect pc    1.630 4.275  2.120 4.435
rect m1    1.580 4.225  2.170 4.485
rect poly  2.670 3.060  3.300 3.490
rect pres  2.670 3.490  3.300 4.075
rect poly  2.670 4.075  3.300 4.505
rect pc    2.740 3.130  3.230 3.290
rect m1    2.690 3.080  3.280 3.340
rect pc    2.740 4.275  3.230 4.435
rect m1    2.690 4.225  3.280 4.485
rect poly  3.780 3.060  4.410 3.490
rect pres  3.780 3.490  4.410 4.075
rect poly  3.780 4.075  4.410 4.505
rect pc    3.850 3.130  4.340 3.290
rect m1    3.800 3.080  4.390 3.340
rect pc    3.850 4.275  4.340 4.435
rect m1    3.800 4.225  4.390 4.485
rect poly  4.890 3.060  5.520 3.490
rect pres  4.890 3.490  5.520 4.075
rect poly  4.890 4.075  5.520 4.505
rect pc    4.960 3.130  5.450 3.290
rect m1    4.910 3.080  5.500 3.340
rect pc    4.960 4.275  5.450 4.435
rect m1    4.910 4.225  5.500 4.485
rect poly  6.000 3.060  6.630 3.490
rect pres  6.000 3.490  6.630 4.075
rect poly  6.000 4.075  6.630 4.505
rect pc    6.070 3.130  6.560 3.290
rect m1    6.020 3.080  6.610 3.340
rect pc    6.070 4.275  6.560 4.435
rect m1    6.020 4.225  6.610 4.485
rect poly  7.110 3.060  7.740 3.490
rect pres  7.110 3.490  7.740 4.075
rect poly  7.110 4.075  7.740 4.505
rect pc    7.180 3.130  7.670 3.290
rect m1    7.130 3.080  7.720 3.340
rect pc    7.180 4.275  7.670 4.435
rect m1    7.130 4.225  7.720 4.485
rect poly  8.220 3.060  8.850 3.490
rect pres  8.220 3.490  8.850 4.075
rect poly  8.220 4.075  8.850 4.505
rect pc    8.290 3.130  8.780 3.290
rect m1    8.240 3.080  8.830 3.340
rect pc    8.290 4.275  8.780 4.435
rect m1    8.240 4.225  8.830 4.485
rect poly  9.330 3.060  9.960 3.490
rect pres  9.330 3.490  9.960 4.075
rect poly  9.330 4.075  9.960 4.505
rect pc    9.400 3.130  9.890 3.290
rect m1    9.350 3.080  9.940 3.340
rect pc    9.400 4.275  9.890 4.435
rect m1    9.350 4.225  9.940 4.485
rect poly 10.440 3.060 11.070 3.490
rect pres 10.440 3.490 11.070 4.075
rect poly 10.440 4.075 11.070 4.505
rect pc   10.510 3.130 11.000 3.290
rect m1   10.460 3.080 11.050 3.340
rect pc   10.510 4.275 11.000 4.435
rect m1   10.460 4.225 11.050 4.485
rect poly 12.915 3.060 13.545 3.490
rect pres 12.915 3.490 13.545 4.075
rect poly 12.915 4.075 13.545 4.505
rect pc   12.985 3.130 13.475 3.290
rect m1   12.935 3.080 13.525 3.340
rect pc   12.985 4.275 13.475 4.435
rect m1   12.935 4.225 13.525 4.485
rect poly 14.025 3.060 14.655 3.490
rect pres 14.025 3.490 14.655 4.075
rect poly 14.025 4.075 14.655 4.505
rect pc   14.095 3.130 14.585 3.290
rect m1   14.045 3.080 14.635 3.340
rect pc   14.095 4.275 14.585 4.435
rect m1   14.045 4.225 14.635 4.485
rect poly 15.135 3.060 15.765 3.490
rect pres 15.135 3.490 15.765 4.075
rect poly 15.135 4.075 15.765 4.505
rect pc   15.205 3.130 15.695 3.290
rect m1   15.155 3.080 15.745 3.340
rect pc   15.205 4.275 15.695 4.435
rect m1   15.155 4.225 15.745 4.485
rect poly 16.245 3.060 16.875 3.490
rect pres 16.245 3.490 16.875 4.075
rect poly 16.245 4.075 16.875 4.505
rect pc   16.315 3.130 16.805 3.290
rect m1   16.265 3.080 16.855 3.340
rect pc   16.315 4.275 16.805 4.435
rect m1   16.265 4.225 16.855 4.485
rect poly 17.355 3.060 17.985 3.490
rect pres 17.355 3.490 17.985 4.075
rect poly 17.355 4.075 17.985 4.505
rect pc   17.425 3.130 17.915 3.290
rect m1   17.375 3.080 17.965 3.340
rect pc   17.425 4.275 17.915 4.435
rect m1   17.375 4.225 17.965 4.485
rect poly 18.465 3.060 19.095 3.490
rect pres 18.465 3.490 19.095 4.075
rect poly 18.465 4.075 19.095 4.505
rect pc   18.535 3.130 19.025 3.290
rect m1   18.485 3.080 19.075 3.340
rect pc   18.535 4.275 19.025 4.435
rect m1   18.485 4.225 19.075 4.485
rect poly 19.575 3.060 20.205 3.490
rect pres 19.575 3.490 20.205 4.075
rect poly 19.575 4.075 20.205 4.505
rect pc   19.645 3.130 20.135 3.290
rect m1   19.595 3.080 20.185 3.340
rect pc   19.645 4.275 20.135 4.435
rect m1   19.595 4.225 20.185 4.485
cut  dnwell  0.450 3.490 11.070 4.075
cut  dnwell 12.915 3.490 20.205 4.075

# ntap1 to the VBP rails
rect ntap  11.850 2.400 12.150 2.820
rect ntapc 11.920 2.530 12.080 2.690
rect m1    11.850 2.480 12.150 2.930
rect via1  11.900 2.680 12.100 2.880
rect ntap  11.850 4.740 12.150 5.160
rect ntapc 11.920 4.870 12.080 5.030
rect m1    11.850 4.630 12.150 5.080
rect via1  11.900 4.680 12.100 4.880

# p-taps to the VBN rails
rect ptap  11.850 0.400 12.150 0.820
rect ptapc 11.920 0.530 12.080 0.690
rect m1    11.850 0.480 12.150 1.410
rect via1  11.900 1.160 12.100 1.360
rect ptap  11.850 6.740 12.150 7.160
rect ptapc 11.920 6.870 12.080 7.030
rect m1    11.850 6.150 12.150 7.080
rect via1  11.900 6.200 12.100 6.400

# series straps
rect m1    0.470 4.225  2.170 4.485
rect m1    1.580 3.080  3.280 3.340
rect m1    2.690 4.225  4.390 4.485
rect m1    3.800 3.080  5.500 3.340
rect m1    4.910 4.225  6.610 4.485
rect m1    6.020 3.080  7.720 3.340
rect m1    7.130 4.225  8.830 4.485
rect m1    8.240 3.080  9.940 3.340
rect m1    9.350 4.225 11.050 4.485
rect m1   12.935 4.225 14.635 4.485
rect m1   14.045 3.080 15.745 3.340
rect m1   15.155 4.225 16.855 4.485
rect m1   16.265 3.080 17.965 3.340
rect m1   17.375 4.225 19.075 4.485
rect m1   18.485 3.080 20.185 3.340

# strap across the tap
rect via1 10.655 3.110 10.855 3.310
rect via1 13.130 3.110 13.330 3.310
rect m2   10.610 3.105 13.375 3.315

# signal pins
pin  T    m1    0.470 3.080  1.060 3.340 inout signal
pin  B    m1   19.595 4.225 20.185 4.485 inout signal

# views
select top cell
gds write build/gds/icvara_vbbspan_1.gds
lef write build/lef/icvara_vbbspan_1.lef -pinonly
quit -noprompt
