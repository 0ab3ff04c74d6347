# ============================================================================
#  icvara_biasring.tcl : bias ring block, floorplan to routed database
# ============================================================================

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set out     [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "$root/build/block"}]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set design  icvara_biasring
file mkdir $out

set started [clock milliseconds]
proc lap {step} {
    set now [clock milliseconds]
    puts [format "TIME %-18s %6.2f s" $step [expr {($now - $::started) / 1000.0}]]
    set ::started $now
}

# ----------------------------------------------------------------------------
#  Libraries and netlist
# ----------------------------------------------------------------------------

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $root/lef/icvara_site.lef
foreach cell {icvara_inv_1 icvara_inv_2 icvara_nand2_1 icvara_tap_1 icvara_endcap_1
              icvara_fill_1 icvara_wellcap_1 icvara_corner_1 icvara_vbbhead_1
              icvara_vbbslice_1 icvara_vbbspan_1} {
    read_lef $root/build/lef/$cell.lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# OpenSTA's reader skips compiler directives, so the USE_POWER_PINS
# connections are read too; the kit buffer's VDD and VSS warn (STA-0201)
# because its Liberty holds them as pg_pins only.
read_verilog $here/$design.v
link_design $design

set block [ord::get_db_block]
set tech  [[ord::get_db] getTech]
set dbu   [$block getDbUnitsPerMicron]
proc um {value} { return [expr {round($value * $::dbu)}] }

# ----------------------------------------------------------------------------
#  Floorplan
# ----------------------------------------------------------------------------

source $here/island.tcl
source $here/floorplan.tcl
lap floorplan

# ----------------------------------------------------------------------------
#  Island
# ----------------------------------------------------------------------------

place_island
lap island

# ----------------------------------------------------------------------------
#  Supplies and bias straps
# ----------------------------------------------------------------------------

source $here/pdn.tcl
island_rows
report_rows
source $here/bias_straps.tcl
lap supplies

# ----------------------------------------------------------------------------
#  Kit cells and pins
# ----------------------------------------------------------------------------

# Each code buffer starts under or over its generator cell, in the kit row
# next to that cell's double row, and detailed_placement makes it legal.
place_inst -name buffer -location $buffer_start -orientation MX -status PLACED
foreach code {0 1 2 3 4 5 6 7} cell {head slice1 slice2 slice3 slice4 slice5 slice6 slice7} {
    set box [[$block findInst $cell] getBBox]
    set x [expr {round(([$box xMin] + [$box xMax]) / 2.0 / [um $site_width]) * $site_width}]
    if {[$box yMin] == [um [lindex $double_rows 0]]} {
        place_inst -name code$code -location [list $x $core_y1] -orientation R0 -status PLACED
    } else {
        place_inst -name code$code -location [list $x [expr {$ring_above + $row_height}]] \
            -orientation MX -status PLACED
    }
}
detailed_placement

# pins: EN and OUT on the left edge, each code bit on the edge nearest its buffer
place_pin -pin_name EN -layer Metal3 -location [list 0 $en_pin_y] \
    -pin_size {0.40 0.40} -force_to_die_boundary
place_pin -pin_name OUT -layer Metal3 -location [list 0 $out_pin_y] \
    -pin_size {0.40 0.40} -force_to_die_boundary
foreach code {0 1 2 3 4 5 6 7} {
    set box [[$block findInst code$code] getBBox]
    set x [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}]
    set y [expr {[$box yMin] < [um $island_y1] ? 0 : $die_y2}]
    place_pin -pin_name CODE\[$code\] -layer Metal2 -location [list $x $y] \
        -pin_size {0.40 0.40} -force_to_die_boundary
}

filler_placement {sg13g2_fill_2 sg13g2_fill_1}
source $here/check_placement.tcl
remove_island_fillers
check_block_placement $out/check_placement.json
lap placement

# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

set_thread_count 1
set_routing_layers -signal Metal2-Metal5
global_route -verbose
lap global_route

detailed_route -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
puts "DRT violations $violations"
lap detailed_route

# ----------------------------------------------------------------------------
#  Views
# ----------------------------------------------------------------------------

write_db  $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.final.v

# The abstract writer gives a supply net with no block pin a PIN of its vias
# and landings, so VBP and VBN, inner nets of the island, are made signal
# nets for it and come out as obstructions.
foreach name {VBN VBP} { [$block findNet $name] setSigType SIGNAL }
write_abstract_lef -bloat_occupied_layers $out/$design.lef
lap write

if {$violations != 0} {
    puts "ERROR: $violations detailed-route violations"
    exit 1
}
