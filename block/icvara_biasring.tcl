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
              icvara_fill_1 icvara_wellcap_1 icvara_corner_1} {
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

source $here/floorplan.tcl
lap floorplan

# ----------------------------------------------------------------------------
#  Island
# ----------------------------------------------------------------------------

source $here/island.tcl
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

place_pin -pin_name OUT -layer Metal3 -location [list $die_x2 $out_pin_y] \
    -pin_size {0.40 0.40} -force_to_die_boundary
place_pin -pin_name EN -layer Metal3 -location [list 0 $en_pin_y] \
    -pin_size {0.40 0.40} -force_to_die_boundary

place_inst -name buffer -location $buffer_start -orientation MX -status PLACED
detailed_placement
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
write_abstract_lef -bloat_occupied_layers $out/$design.lef
lap write

if {$violations != 0} {
    puts "ERROR: $violations detailed-route violations"
    exit 1
}
