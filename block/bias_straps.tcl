# ============================================================================
#  bias_straps.tcl : Metal4 straps onto the island's Metal2 bias rails
# ============================================================================

# pdngen cannot connect the Metal2 bias rails (PDN-0112), because they are
# cell pins and not followpins, so the straps, their via stacks and the block
# pins are drawn here as special wiring.  Each strap runs from the die's lower
# edge, where its pin is, to the top of the island.

set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set via2   [$tech findVia Via2_XX]
set via3   [$tech findVia Via3_XY]
foreach via {via2 via3} {
    if {[set $via] eq "NULL"} { error "bias straps: the tech LEF has no [string toupper $via] via" }
}

# rails of each net in a double row, and strap centres at both island ends
set bias_rails   [dict create VBN {1.26 6.30} VBP {2.78 4.78}]
set bias_straps  [dict create VBN {3.60 15.12} VBP {4.40 14.32}]
set strap_width  0.40
set landing      {0.80 0.20}

foreach name {VBN VBP} {
    set net [$block findNet $name]
    if {$net eq "NULL"} { error "bias straps: no net $name" }
    $net setSpecial
    set swire [odb::dbSWire_create $net ROUTED]

    foreach x [dict get $bias_straps $name] {
        set half [expr {$strap_width / 2}]
        odb::dbSBox_create $swire $metal4 [um [expr {$x - $half}]] 0 \
            [um [expr {$x + $half}]] [um $island_y2] STRIPE

        # Metal3 landing, drawn because the vias' own Metal3 is under the minimum area
        foreach row_y $double_rows {
            foreach rail [dict get $bias_rails $name] {
                set y [expr {$row_y + $rail}]
                lassign $landing length width
                odb::dbSBox_create $swire $metal3 [um [expr {$x - $length / 2}]] \
                    [um [expr {$y - $width / 2}]] [um [expr {$x + $length / 2}]] \
                    [um [expr {$y + $width / 2}]] STRIPE
                odb::dbSBox_create $swire $via2 [um $x] [um $y] STRIPE
                odb::dbSBox_create $swire $via3 [um $x] [um $y] STRIPE
            }
        }
    }

    # block pin on the lower end of the left strap
    set bterm [$block findBTerm $name]
    $bterm setSigType [$net getSigType]
    foreach bpin [$bterm getBPins] { odb::dbBPin_destroy $bpin }
    set bpin [odb::dbBPin_create $bterm]
    set x [lindex [dict get $bias_straps $name] 0]
    odb::dbBox_create $bpin $metal4 [um [expr {$x - $strap_width / 2}]] 0 \
        [um [expr {$x + $strap_width / 2}]] [um $strap_width]
    $bpin setPlacementStatus FIRM
}
