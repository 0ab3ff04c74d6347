# ============================================================================
#  bias_straps.tcl : Metal4 straps onto the island's Metal2 bias rails
# ============================================================================

# pdngen cannot connect the Metal2 bias rails (PDN-0112), because they are
# cell pins and not followpins, so the straps and their via stacks are drawn
# here as special wiring.  VBP and VBN are the generator's own nets and no
# block pins, so each strap spans only the double rows, and blockgds.py
# labels each net on a Metal3 landing.

set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set via2   [$tech findVia Via2_XX]
set via3   [$tech findVia Via3_XY]
foreach via {via2 via3} {
    if {[set $via] eq "NULL"} { error "bias straps: the tech LEF has no [string toupper $via] via" }
}

# rails of each net in a double row, and strap centres in from both island ends
set bias_rails   [dict create VBN {1.26 6.30} VBP {2.78 4.78}]
set strap_inset  [dict create VBN 0.24 VBP 1.04]
set strap_width  0.40
set landing      {0.80 0.20}

foreach name {VBN VBP} {
    set net [$block findNet $name]
    if {$net eq "NULL"} { error "bias straps: no net $name" }
    $net setSpecial
    set swire [odb::dbSWire_create $net ROUTED]

    set inset [dict get $strap_inset $name]
    foreach x [list [expr {$island_x1 + $inset}] [expr {$island_x2 - $inset}]] {
        set half [expr {$strap_width / 2}]
        odb::dbSBox_create $swire $metal4 [um [expr {$x - $half}]] [um $island_y1] \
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
}
