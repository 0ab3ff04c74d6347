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

property FIXED_BBOX  "0 0 22.560 7.560"
property LEFclass    "CORE"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_EXTBLOCK "1.275 2.880 12.255 4.685 13.665 2.880 21.315 4.685"
property MASKHINTS_PSD "0.000 1.600 12.480 5.960 13.440 1.600 22.560 5.960 12.635 0.250 13.285 0.970 12.635 6.590 13.285 7.310"

# supply rails
rect m1   0.000 -0.220 22.560 0.220
pin  VSS  m1   0.000 -0.220 22.560 0.220 inout ground
rect m1   0.000  3.560 22.560 4.000
pin  VDD  m1   0.000  3.560 22.560 4.000 inout power
rect m1   0.000  7.340 22.560 7.780
pin  VSS  m1   0.000  7.340 22.560 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 23.560 8.400
rect nwell  -0.920  1.530 23.480 6.030
rect pwell   0.000  0.000 22.560 1.530
rect pwell   0.000  6.030 22.560 7.560

# well labels
pin  VBP  nwell 11.180 4.805 11.380 5.005 inout power
text VBN  pwell 11.180 1.235 11.380 1.435
text VBN  pwell 11.180 6.125 11.380 6.325

# bias rails
rect m2   0.000 1.160 22.560 1.360
pin  VBN  m2   0.000 1.160 22.560 1.360 inout ground
rect m2   0.000 6.200 22.560 6.400
pin  VBN  m2   0.000 6.200 22.560 6.400 inout ground
rect m2   0.000 2.680 22.560 2.880
pin  VBP  m2   0.000 2.680 22.560 2.880 inout power
rect m2   0.000 4.680 22.560 4.880
pin  VBP  m2   0.000 4.680 22.560 4.880 inout power

# segments
rect poly  1.455 3.060  2.085 3.490
rect pres  1.455 3.490  2.085 4.075
rect poly  1.455 4.075  2.085 4.505
rect pc    1.525 3.130  2.015 3.290
rect m1    1.475 3.080  2.065 3.340
rect pc    1.525 4.275  2.015 4.435
rect m1    1.475 4.225  2.065 4.485
rect poly  2.565 3.060  3.195 3.490
rect pres  2.565 3.490  3.195 4.075
rect poly  2.565 4.075  3.195 4.505
rect pc    2.635 3.130  3.125 3.290
rect m1    2.585 3.080  3.175 3.340
rect pc    2.635 4.275  3.125 4.435
rect m1    2.585 4.225  3.175 4.485
rect poly  3.675 3.060  4.305 3.490
rect pres  3.675 3.490  4.305 4.075
rect poly  3.675 4.075  4.305 4.505
rect pc    3.745 3.130  4.235 3.290
rect m1    3.695 3.080  4.285 3.340
rect pc    3.745 4.275  4.235 4.435
rect m1    3.695 4.225  4.285 4.485
rect poly  4.785 3.060  5.415 3.490
rect pres  4.785 3.490  5.415 4.075
rect poly  4.785 4.075  5.415 4.505
rect pc    4.855 3.130  5.345 3.290
rect m1    4.805 3.080  5.395 3.340
rect pc    4.855 4.275  5.345 4.435
rect m1    4.805 4.225  5.395 4.485
rect poly  5.895 3.060  6.525 3.490
rect pres  5.895 3.490  6.525 4.075
rect poly  5.895 4.075  6.525 4.505
rect pc    5.965 3.130  6.455 3.290
rect m1    5.915 3.080  6.505 3.340
rect pc    5.965 4.275  6.455 4.435
rect m1    5.915 4.225  6.505 4.485
rect poly  7.005 3.060  7.635 3.490
rect pres  7.005 3.490  7.635 4.075
rect poly  7.005 4.075  7.635 4.505
rect pc    7.075 3.130  7.565 3.290
rect m1    7.025 3.080  7.615 3.340
rect pc    7.075 4.275  7.565 4.435
rect m1    7.025 4.225  7.615 4.485
rect poly  8.115 3.060  8.745 3.490
rect pres  8.115 3.490  8.745 4.075
rect poly  8.115 4.075  8.745 4.505
rect pc    8.185 3.130  8.675 3.290
rect m1    8.135 3.080  8.725 3.340
rect pc    8.185 4.275  8.675 4.435
rect m1    8.135 4.225  8.725 4.485
rect poly  9.225 3.060  9.855 3.490
rect pres  9.225 3.490  9.855 4.075
rect poly  9.225 4.075  9.855 4.505
rect pc    9.295 3.130  9.785 3.290
rect m1    9.245 3.080  9.835 3.340
rect pc    9.295 4.275  9.785 4.435
rect m1    9.245 4.225  9.835 4.485
rect poly 10.335 3.060 10.965 3.490
rect pres 10.335 3.490 10.965 4.075
rect poly 10.335 4.075 10.965 4.505
rect pc   10.405 3.130 10.895 3.290
rect m1   10.355 3.080 10.945 3.340
rect pc   10.405 4.275 10.895 4.435
rect m1   10.355 4.225 10.945 4.485
rect poly 11.445 3.060 12.075 3.490
rect pres 11.445 3.490 12.075 4.075
rect poly 11.445 4.075 12.075 4.505
rect pc   11.515 3.130 12.005 3.290
rect m1   11.465 3.080 12.055 3.340
rect pc   11.515 4.275 12.005 4.435
rect m1   11.465 4.225 12.055 4.485
rect poly 13.845 3.060 14.475 3.490
rect pres 13.845 3.490 14.475 4.075
rect poly 13.845 4.075 14.475 4.505
rect pc   13.915 3.130 14.405 3.290
rect m1   13.865 3.080 14.455 3.340
rect pc   13.915 4.275 14.405 4.435
rect m1   13.865 4.225 14.455 4.485
rect poly 14.955 3.060 15.585 3.490
rect pres 14.955 3.490 15.585 4.075
rect poly 14.955 4.075 15.585 4.505
rect pc   15.025 3.130 15.515 3.290
rect m1   14.975 3.080 15.565 3.340
rect pc   15.025 4.275 15.515 4.435
rect m1   14.975 4.225 15.565 4.485
rect poly 16.065 3.060 16.695 3.490
rect pres 16.065 3.490 16.695 4.075
rect poly 16.065 4.075 16.695 4.505
rect pc   16.135 3.130 16.625 3.290
rect m1   16.085 3.080 16.675 3.340
rect pc   16.135 4.275 16.625 4.435
rect m1   16.085 4.225 16.675 4.485
rect poly 17.175 3.060 17.805 3.490
rect pres 17.175 3.490 17.805 4.075
rect poly 17.175 4.075 17.805 4.505
rect pc   17.245 3.130 17.735 3.290
rect m1   17.195 3.080 17.785 3.340
rect pc   17.245 4.275 17.735 4.435
rect m1   17.195 4.225 17.785 4.485
rect poly 18.285 3.060 18.915 3.490
rect pres 18.285 3.490 18.915 4.075
rect poly 18.285 4.075 18.915 4.505
rect pc   18.355 3.130 18.845 3.290
rect m1   18.305 3.080 18.895 3.340
rect pc   18.355 4.275 18.845 4.435
rect m1   18.305 4.225 18.895 4.485
rect poly 19.395 3.060 20.025 3.490
rect pres 19.395 3.490 20.025 4.075
rect poly 19.395 4.075 20.025 4.505
rect pc   19.465 3.130 19.955 3.290
rect m1   19.415 3.080 20.005 3.340
rect pc   19.465 4.275 19.955 4.435
rect m1   19.415 4.225 20.005 4.485
rect poly 20.505 3.060 21.135 3.490
rect pres 20.505 3.490 21.135 4.075
rect poly 20.505 4.075 21.135 4.505
rect pc   20.575 3.130 21.065 3.290
rect m1   20.525 3.080 21.115 3.340
rect pc   20.575 4.275 21.065 4.435
rect m1   20.525 4.225 21.115 4.485

# ntap1 to the VBP rails
rect ntap  12.810 2.400 13.110 2.820
rect ntapc 12.880 2.530 13.040 2.690
rect m1    12.810 2.480 13.110 2.930
rect via1  12.860 2.680 13.060 2.880
rect ntap  12.810 4.740 13.110 5.160
rect ntapc 12.880 4.870 13.040 5.030
rect m1    12.810 4.630 13.110 5.080
rect via1  12.860 4.680 13.060 4.880

# p-taps to the VBN rails
rect ptap  12.810 0.400 13.110 0.820
rect ptapc 12.880 0.530 13.040 0.690
rect m1    12.810 0.480 13.110 1.410
rect via1  12.860 1.160 13.060 1.360
rect ptap  12.810 6.740 13.110 7.160
rect ptapc 12.880 6.870 13.040 7.030
rect m1    12.810 6.150 13.110 7.080
rect via1  12.860 6.200 13.060 6.400

# series straps
rect m1    1.475 4.225  3.175 4.485
rect m1    2.585 3.080  4.285 3.340
rect m1    3.695 4.225  5.395 4.485
rect m1    4.805 3.080  6.505 3.340
rect m1    5.915 4.225  7.615 4.485
rect m1    7.025 3.080  8.725 3.340
rect m1    8.135 4.225  9.835 4.485
rect m1    9.245 3.080 10.945 3.340
rect m1   10.355 4.225 12.055 4.485
rect m1   13.865 4.225 15.565 4.485
rect m1   14.975 3.080 16.675 3.340
rect m1   16.085 4.225 17.785 4.485
rect m1   17.195 3.080 18.895 3.340
rect m1   18.305 4.225 20.005 4.485
rect m1   19.415 3.080 21.115 3.340

# strap across the tap
rect via1 11.660 3.110 11.860 3.310
rect via1 14.060 3.110 14.260 3.310
rect m2   11.615 3.105 14.305 3.315

# signal pins
pin  T    m1    1.475 3.080  2.065 3.340 inout signal
pin  B    m1   20.525 4.225 21.115 4.485 inout signal

# views
select top cell
gds write build/gds/icvara_vbbspan_1.gds
lef write build/lef/icvara_vbbspan_1.lef -pinonly
quit -noprompt
