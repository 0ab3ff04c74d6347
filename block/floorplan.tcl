# ============================================================================
#  floorplan.tcl : die, island domain and rows of the bias ring block
# ============================================================================

# Sites of 0.48 um and rows of 3.78 um.  One kit row lies below the island and
# three above it.  The island spans two double rows, with a ring row of its
# own above and below, and its cells start 1.44 um inside the core so the
# endcaps' ring (1.00 um past their outer edge) stays in the core.  Its width
# is that of its wider double row (island.tcl).
set site_width  0.48
set row_height  3.78

set island_x1   3.36
set island_x2   [expr {$island_x1 + [island_width]}]
set island_y1   11.34
set island_y2   26.46
set ring_below  7.56
set ring_above  26.46
set double_rows [list $island_y1 [expr {$island_y1 + 2 * $row_height}]]

set core_x1     1.92
set core_y1     3.78
set core_x2     [expr {$island_x2 + 1.44}]
set core_y2     41.58
set die_x2      [expr {$core_x2 + 1.92}]
set die_y2      45.36

# The domain gap is one row, so it removes the two rows that the ring rows
# take and keeps the kit rows that abut them.
create_voltage_domain ISLAND -area [list $island_x1 $island_y1 $island_x2 $island_y2]
initialize_floorplan -die_area [list 0 0 $die_x2 $die_y2] \
    -core_area [list $core_x1 $core_y1 $core_x2 $core_y2] \
    -site CoreSite -additional_sites icvara_dh -gap $row_height
make_tracks

proc find_site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite $name]
        if {$site ne "NULL"} { return $site }
    }
    error "floorplan: no site $name in the LEF read"
}

# pdngen draws followpins from the rows' edges, and takes a double row's
# edges for one VSS and one VDD rail, so the island keeps its single-height
# CoreSite rows until pdngen has run (island_rows below), and no icvara_dh row
# lies outside it.
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq "icvara_dh"} {
        odb::dbRow_destroy $row
    }
}

proc island_rows {} {
    foreach row [$::block getRows] {
        if {[string match *_ISLAND [$row getName]]} {
            odb::dbRow_destroy $row
        }
    }
    set island_site [find_site icvara_dh]
    set sites [expr {round(($::island_x2 - $::island_x1) / $::site_width)}]
    foreach name {ISLAND_A ISLAND_B} y $::double_rows orient {MX R0} {
        odb::dbRow_create $::block $name $island_site [um $::island_x1] [um $y] $orient \
            HORIZONTAL $sites [um $::site_width]
    }
}

# ring rows on the single-height ring site
set ring_site  [find_site icvara_sh]
foreach {name y orient} [list RING_BELOW $ring_below MX RING_ABOVE $ring_above R0] {
    odb::dbRow_create $block $name $ring_site [um $island_x1] [um $y] $orient HORIZONTAL \
        $island_sites [um $site_width]
}

# The ring rows join the island's region, so the kit cells are fenced out of them.
set island_region [$block findRegion ISLAND]
foreach y [list $ring_below $ring_above] {
    odb::dbBox_create $island_region [um $island_x1] [um $y] [um $island_x2] \
        [um [expr {$y + $row_height}]]
}

proc report_rows {} {
    foreach row [$::block getRows] {
        set box [$row getBBox]
        puts [format "row %-14s %-10s %-3s y=%6.2f x=%6.2f..%6.2f" [$row getName] \
            [[$row getSite] getName] [$row getOrient] [expr {[$box yMin] / double($::dbu)}] \
            [expr {[$box xMin] / double($::dbu)}] [expr {[$box xMax] / double($::dbu)}]]
    }
}

# output buffer start above the driver, and the EN and OUT pins on the left
set buffer_start [list 5.76 [expr {$ring_above + $row_height}]]
set out_pin_y    32.13
set en_pin_y     15.21
