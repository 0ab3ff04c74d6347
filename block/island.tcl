# ============================================================================
#  island.tcl : island rows, their width and the placed island cells
# ============================================================================

# Each double row is a list of instance, master and orientation from the
# left end, and the one entry "pad" is filled with icvara_fill_1 until the row
# is as wide as the widest.  The ring runs left to right in the lower double
# row and back in the upper one, which flips its stages (MY) so each output
# faces the next input.  The generator's ladder runs the same way from the
# head, so each cell's PB and NT face the next cell's PT and NB.  The VDD
# straps of pdn.tcl drop a via stack on every VDD rail, so no cell with a
# Metal2 jumper across its VDD rail may stand under one (check_placement.tcl).
set max_tap_gap 28

set row_a {
    {end_a_left   icvara_endcap_1   MX}
    {tap_a_0      icvara_tap_1      MX}
    {enable       icvara_nand2_1    MX}
    {stage1       icvara_inv_1      MX}
    {stage2       icvara_inv_1      MX}
    {stage3       icvara_inv_1      MX}
    {stage4       icvara_inv_1      MX}
    {stage5       icvara_inv_1      MX}
    {fill_a_0     icvara_fill_1     MX}
    {tap_a_1      icvara_tap_1      MX}
    {head         icvara_vbbhead_1  MX}
    {tap_a_2      icvara_tap_1      MX}
    {slice1       icvara_vbbslice_1 MX}
    {tap_a_3      icvara_tap_1      MX}
    {slice2       icvara_vbbslice_1 MX}
    {tap_a_4      icvara_tap_1      MX}
    {slice3       icvara_vbbslice_1 MX}
    {tap_a_5      icvara_tap_1      MX}
    {slice4       icvara_vbbslice_1 MX}
    {tap_a_6      icvara_tap_1      MX}
    pad
    {tap_a_7      icvara_tap_1      MX}
    {end_a_right  icvara_endcap_1   R180}
}
set row_b {
    {end_b_left   icvara_endcap_1   R0}
    {tap_b_0      icvara_tap_1      R0}
    {stage10      icvara_inv_1      MY}
    {driver       icvara_inv_2      MY}
    {stage9       icvara_inv_1      MY}
    {stage8       icvara_inv_1      MY}
    {stage7       icvara_inv_1      MY}
    {stage6       icvara_inv_1      MY}
    {fill_b_0     icvara_fill_1     R0}
    {tap_b_1      icvara_tap_1      R0}
    {span         icvara_vbbspan_1  MY}
    {tap_b_2      icvara_tap_1      R0}
    {slice7       icvara_vbbslice_1 MY}
    {tap_b_3      icvara_tap_1      R0}
    {slice6       icvara_vbbslice_1 MY}
    {tap_b_4      icvara_tap_1      R0}
    {slice5       icvara_vbbslice_1 MY}
    pad
    {tap_b_5      icvara_tap_1      R0}
    {end_b_right  icvara_endcap_1   MY}
}

# ----------------------------------------------------------------------------
#  Widths and taps
# ----------------------------------------------------------------------------

proc master_sites {name} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL"} {
        error "island: no LEF macro $name"
    }
    set sites [expr {[$master getWidth] / double([um $::site_width])}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "island: $name is [$master getWidth] units wide, no whole number of sites"
    }
    return [expr {round($sites)}]
}

proc row_sites {row} {
    set sites 0
    foreach entry $row {
        if {$entry ne "pad"} {
            incr sites [master_sites [lindex $entry 1]]
        }
    }
    return $sites
}

# Cells that hold the ties of a tap of their own: its first site from the
# cell's left side as drawn, and its width (icvara/recipes/vbbspan.py).
set own_taps {icvara_vbbspan_1 {26 2}}

proc tap_run {run name} {
    if {$run > $::max_tap_gap} {
        error "island: $run sites without a tap at $name, more than $::max_tap_gap"
    }
}

# Every run of cells between two taps, and between a row end and its tap,
# is at most max_tap_gap sites.
proc check_taps {row} {
    set run 0
    foreach entry $row {
        lassign $entry name master orient
        switch -- $master {
            icvara_tap_1 {
                set run 0
            }
            icvara_endcap_1 {}
            default {
                set sites [master_sites $master]
                if {![dict exists $::own_taps $master]} {
                    tap_run [incr run $sites] $name
                    continue
                }
                lassign [dict get $::own_taps $master] first width
                if {$orient in {MY R180}} {
                    set first [expr {$sites - $first - $width}]
                }
                tap_run [incr run $first] $name
                set run [expr {$sites - $first - $width}]
                tap_run $run $name
            }
        }
    }
}

# The pad of each row filled to the island's width
proc padded {row prefix sites orient} {
    set missing [expr {$sites - [row_sites $row]}]
    set placed {}
    foreach entry $row {
        if {$entry ne "pad"} {
            lappend placed $entry
            continue
        }
        for {set index 1} {$index <= $missing} {incr index} {
            lappend placed [list ${prefix}_$index icvara_fill_1 $orient]
        }
    }
    return $placed
}

proc ring_row {prefix orient_left orient orient_right} {
    set row [list [list ${prefix}_left icvara_corner_1 $orient_left]]
    for {set site 0} {$site < $::island_sites - 2} {incr site} {
        lappend row [list ${prefix}_$site icvara_wellcap_1 $orient]
    }
    lappend row [list ${prefix}_right icvara_corner_1 $orient_right]
    return $row
}

proc island_width {} {
    foreach row [list $::row_a $::row_b] {
        if {[llength [lsearch -all -exact $row pad]] != 1} {
            error "island: each double row needs exactly one pad entry"
        }
    }
    set sites [expr {max([row_sites $::row_a], [row_sites $::row_b])}]
    set ::island_sites $sites
    return [expr {$sites * $::site_width}]
}

# ----------------------------------------------------------------------------
#  Physical cells, group and placement
# ----------------------------------------------------------------------------

proc place_island {} {
    set rows [list \
        $::ring_below              [ring_row ring_below MX MX R180] \
        [lindex $::double_rows 0]  [padded $::row_a fill_a_pad $::island_sites MX] \
        [lindex $::double_rows 1]  [padded $::row_b fill_b_pad $::island_sites R0] \
        $::ring_above              [ring_row ring_above R0 R0 MY]]
    check_taps [lindex $rows 3]
    check_taps [lindex $rows 5]

    set group [$::block findGroup ISLAND]
    foreach {y row} $rows {
        set x $::island_x1
        foreach entry $row {
            lassign $entry name master_name orient
            set inst [$::block findInst $name]
            if {$inst eq "NULL"} {
                set master [[ord::get_db] findMaster $master_name]
                set inst [odb::dbInst_create $::block $master $name]
            } elseif {[[$inst getMaster] getName] ne $master_name} {
                error "island: $name is a [[$inst getMaster] getName], not a $master_name"
            }
            $group addInst $inst
            place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
            set x [expr {$x + [[$inst getMaster] getWidth] / double($::dbu)}]
        }
        if {abs($x - $::island_x2) > 1e-6} {
            error [format "island: row at y = %.2f ends at x = %.2f, not %.2f" $y $x \
                $::island_x2]
        }
    }

    # every island instance of the netlist must have a place
    foreach inst [$::block getInsts] {
        if {[string match icvara_* [[$inst getMaster] getName]] && ![$inst isPlaced]} {
            error "island: [$inst getName] has no place in the island"
        }
    }
}
