# =============================================================================
#  icvara_wellcap_1.tcl : island ring, NWell over nBuLay along the row
# =============================================================================
# Written by icvara.recipes.wellcap (python -m icvara.build); edit the recipe,
# not this file.  Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc icvara_wellcap_1.tcl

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
load icvara_wellcap_1 -silent

property FIXED_BBOX  "0 0 0.480 3.780"
property LEFclass    "CORE"
property LEFsite     "icvara_sh"
property LEFsymmetry "X Y"

# supply rails
rect m1   0.000 -0.220 0.480 0.220
pin  VSS  m1   0.000 -0.220 0.480 0.220 inout ground
rect m1   0.000  3.560 0.480 4.000
pin  VDD  m1   0.000  3.560 0.480 4.000 inout power

# ring
rect dnwell -0.260 0.000 0.740 1.000
rect nwell  -0.070 0.000 0.550 1.000

# well label
pin  VBP  nwell 0.140 0.400 0.340 0.600 inout power

# views
select top cell
gds write build/gds/icvara_wellcap_1.gds
lef write build/lef/icvara_wellcap_1.lef -pinonly
quit -noprompt
