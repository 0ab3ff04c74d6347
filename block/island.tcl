# ============================================================================
#  island.tcl : island cells and ring, placed at fixed sites
# ============================================================================

# Each row is a list of instance, master and orientation, from the left end.
# Stages run left to right in the lower double row and back in the upper one,
# which flips them (MY) so each output faces the next input.  The VDD strap
# of pdn.tcl (x = 9.44 to 10.24 um) drops a via stack on every VDD rail, so no
# cell with a Metal2 jumper across the VDD rail (icvara_inv_2,
# icvara_nand2_1) may stand under it.
proc ring_row {prefix orient_left orient orient_right} {
    set row [list [list ${prefix}_left icvara_corner_1 $orient_left]]
    for {set site 0} {$site < $::ring_sites - 2} {incr site} {
        lappend row [list ${prefix}_$site icvara_wellcap_1 $orient]
    }
    lappend row [list ${prefix}_right icvara_corner_1 $orient_right]
    return $row
}

set row_a {
    {end_a_left   icvara_endcap_1 MX}
    {tap_a_left   icvara_tap_1    MX}
    {enable       icvara_nand2_1  MX}
    {stage1       icvara_inv_1    MX}
    {stage2       icvara_inv_1    MX}
    {stage3       icvara_inv_1    MX}
    {stage4       icvara_inv_1    MX}
    {stage5       icvara_inv_1    MX}
    {fill_a_0     icvara_fill_1   MX}
    {tap_a_right  icvara_tap_1    MX}
    {end_a_right  icvara_endcap_1 R180}
}
set row_b {
    {end_b_left   icvara_endcap_1 R0}
    {tap_b_left   icvara_tap_1    R0}
    {stage10      icvara_inv_1    MY}
    {driver       icvara_inv_2    MY}
    {stage9       icvara_inv_1    MY}
    {stage8       icvara_inv_1    MY}
    {fill_b_0     icvara_fill_1   R0}
    {stage7       icvara_inv_1    MY}
    {stage6       icvara_inv_1    MY}
    {tap_b_right  icvara_tap_1    R0}
    {end_b_right  icvara_endcap_1 MY}
}

set island_rows [list \
    $ring_below                [ring_row ring_below MX MX R180] \
    [lindex $double_rows 0]    $row_a \
    [lindex $double_rows 1]    $row_b \
    $ring_above                [ring_row ring_above R0 R0 MY]]

# ----------------------------------------------------------------------------
#  Physical cells, group and placement
# ----------------------------------------------------------------------------

set group [$block findGroup ISLAND]
foreach {y row} $island_rows {
    set x $island_x1
    foreach entry $row {
        lassign $entry name master_name orient
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            set master [[ord::get_db] findMaster $master_name]
            set inst [odb::dbInst_create $block $master $name]
        } elseif {[[$inst getMaster] getName] ne $master_name} {
            error "island: $name is a [[$inst getMaster] getName], not a $master_name"
        }
        $group addInst $inst
        place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
        set x [expr {$x + [[$inst getMaster] getWidth] / double($dbu)}]
    }
    if {abs($x - $island_x2) > 1e-6} {
        error [format "island: row at y = %.2f ends at x = %.2f, not %.2f" $y $x $island_x2]
    }
}

# every island instance of the netlist must have a place
foreach inst [$block getInsts] {
    if {[string match icvara_* [[$inst getMaster] getName]] && ![$inst isPlaced]} {
        error "island: [$inst getName] has no place in the island"
    }
}
