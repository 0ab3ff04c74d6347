# =============================================================================
#  icvara_fill_1.tcl : island fill, wells and rails only
# =============================================================================
# Written by icvara.recipes.fill (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_fill_1.tcl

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
load icvara_fill_1 -silent

property FIXED_BBOX  "0 0 0.480 7.560"
property LEFclass    "CORE SPACER"
property LEFsite     "icvara_dh"
property LEFsymmetry "X Y"
property MASKHINTS_PSD "0.000 1.600 0.480 5.960"

# supply rails
rect m1   0.000 -0.220 0.480 0.220
pin  VSS  m1   0.000 -0.220 0.480 0.220 inout ground
rect m1   0.000  3.560 0.480 4.000
pin  VDD  m1   0.000  3.560 0.480 4.000 inout power
rect m1   0.000  7.340 0.480 7.780
pin  VSS  m1   0.000  7.340 0.480 7.780 inout ground

# wells
rect dnwell -1.000 -0.840 1.480 8.400
rect nwell  -0.920  1.530 1.400 6.030
rect pwell   0.000  0.000 0.480 1.530
rect pwell   0.000  6.030 0.480 7.560

# well labels
pin  VBP  nwell 0.140 4.805 0.340 5.005 inout power
text VBN  pwell 0.140 1.235 0.340 1.435
text VBN  pwell 0.140 6.125 0.340 6.325

# bias rails
rect m2   0.000 1.160 0.480 1.360
pin  VBN  m2   0.000 1.160 0.480 1.360 inout ground
rect m2   0.000 6.200 0.480 6.400
pin  VBN  m2   0.000 6.200 0.480 6.400 inout ground
rect m2   0.000 2.680 0.480 2.880
pin  VBP  m2   0.000 2.680 0.480 2.880 inout power
rect m2   0.000 4.680 0.480 4.880
pin  VBP  m2   0.000 4.680 0.480 4.880 inout power

# views
select top cell
gds write build/gds/icvara_fill_1.gds
lef write build/lef/icvara_fill_1.lef -pinonly
quit -noprompt
