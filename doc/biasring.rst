.. ============================================================================
..  biasring.rst : bias ring block datasheet
.. ============================================================================

=======================
icvara Bias Ring Block
=======================

1 Design
========

icvara_biasring is the first placed and routed block of the library. It is
one island of two double rows that holds a ring oscillator and the island's
own Vbb generator. An icvara_nand2_1 and ten icvara_inv_1 stages form a ring
of eleven inversions. The NAND2 takes the ring on its inner input A and the
enable EN on B, so the ring runs while EN is high and rests with OUT low while
EN is low. The last stage also drives an icvara_inv_2 in the island, which
drives a kit sg13g2_buf_1 in the kit rows above the island to the OUT port.

The generator is an icvara_vbbhead_1 (code 0), seven icvara_vbbslice_1 (codes
1 to 7) and an icvara_vbbspan_1 on one rppd ladder of 33 unit segments from
VDD to VSS. The one-hot code on CODE[7:0] selects one cell, whose pass devices
drive the island's VBP to VDD (1 - k/33) and VBN to VDD k/33. Each code bit
reaches its cell's SEL pin through a kit sg13g2_buf_1 in the kit rows next to
that cell. VBP and VBN are nets of the island only, and no block pins.

The block's ports are listed below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - EN
     - input
     - ring enable, high to run, Metal3 on the left die edge
   * - CODE[7:0]
     - input
     - bias code, exactly one bit high from power-up on, bit k selects code
       k; with no bit high, VBP and VBN are not driven and float far past the
       forward bias of code 7. Metal2, bits 0 to 4 on the lower die edge and
       bits 5 to 7 on the upper one
   * - OUT
     - output
     - ring output through icvara_inv_2 and the kit buffer, Metal3 on the
       left die edge
   * - VDD, VSS
     - supply
     - core supply and ground, Metal4 straps across the die

VBP and VBN are labelled on Metal3 in the top cell, on the lowest landing of
their left bias strap, so that the benches and the isolation check can name
them. The block's LEF gives their straps as obstructions.

The netlist is block/icvara_biasring.v, structural Verilog written by hand
with the supply and bias connections under USE_POWER_PINS. The block holds 96
MOSFETs, counting each CDL line once. icvara/blockcdl.py writes the block's
CDL for LVS from it (cells/icvara_biasring.cdl, generated and committed), with
each instance's nets in the pin order of the cell's own CDL.
cells/icvara_biasring.v is the behavioural model for users, a square wave at
the tt_b0 frequency of the selected code (section 5) while EN is high, and
unknown while CODE is not one-hot.

2 Floorplan
===========

The die is 66.72 by 45.36 um (3026.4 um2, figure icvara_biasring.area_um2 of
``signoff run signoff/icvara.toml``). Sites are 0.48 um and rows 3.78 um. The
rows from the bottom of the core are given below.

.. list-table:: Rows
   :header-rows: 1
   :widths: 18 14 12 56

   * - y, um
     - Site
     - Flip
     - Contents
   * - 3.78
     - CoreSite
     - R0
     - kit row with the buffers of CODE[0] to CODE[4] under their cells,
       abutting the lower ring row on its VDD edge
   * - 7.56
     - icvara_sh
     - MX
     - ring row: icvara_corner_1, 123 icvara_wellcap_1, icvara_corner_1
   * - 11.34
     - icvara_dh
     - MX
     - endcap, tap, enable (icvara_nand2_1), stage1 to stage5,
       icvara_fill_1, tap, head, tap, slice1, tap, slice2, tap, slice3, tap,
       slice4, tap, 13 icvara_fill_1, tap, endcap
   * - 18.90
     - icvara_dh
     - R0
     - endcap, tap, stage10, driver (icvara_inv_2), stage9 to stage6,
       icvara_fill_1, tap, span, tap, slice7, tap, slice6, tap, slice5, tap,
       endcap
   * - 26.46
     - icvara_sh
     - R0
     - ring row: icvara_corner_1, 123 icvara_wellcap_1, icvara_corner_1
   * - 30.24 to 41.58
     - CoreSite
     - MX, R0, MX
     - kit rows with the OUT buffer over the driver, the buffers of CODE[5]
       to CODE[7] over their cells, and kit fill cells

The island cells span x = 3.36 to 63.36 um, 125 sites. The head and slices
are 15 sites wide and the span 47. The endcaps and corners carry the ring
1.00 um past that box, so the island's nBuLay box is 62.00 by 17.12 um, the
size that the ring and vbbslice benches give to the kit's isolbox.

The ring keeps its place at the left end of both double rows, running right
in the lower row and back in the upper one, so each stage abuts the next and
stage10 stands over the enable. The ladder runs the same way from the head:
head to slice4 in the lower row, up to slice5 at the right end, and back
through slice6 and slice7 to the span, so each ladder net joins two
neighbours. The upper row's generator cells are flipped (MY) so their PB and
NT pins face the next cell.

Every run of cells between two taps is at most 26 sites, against the tap
policy's 28: a head or slice alone between two taps (15), the span's 26 and
19 sites on either side of the ties of its own tap, the 13 fills at the end
of the lower row, or the ring's six stages and a fill (19). The tap-gap
check of block/island.tcl counts the span's own tap from the span's
orientation. block/island.tcl sizes each double row from the cells'
LEF widths, fills its one pad entry with icvara_fill_1 up to the wider row's
width, and stops on a run longer than 28 sites. Each double row holds at
least one icvara_fill_1, so that the block uses every row cell of the
library, as signoff's routed check asks.

The slices carry Metal2 jumpers across their VDD rail on their PT side, the
span a Metal2 strap across its own tap, and icvara_nand2_1 and icvara_inv_2
a jumper on their outputs. pdngen drops a Via1 to Via3 stack on every VDD
rail under a Metal4 VDD strap without regard to the cells' obstructions, so
the strap pitch and offset of block/pdn.tcl (17.76 and 17.60 um) put the VDD
straps at x = 21.52, 39.28 and 57.04 um, at least 0.46 um from the Metal2 of
every island cell. At the earlier pitch of 14.40 um no offset kept every
VDD strap off the cells' Metal2. The placement check of section
3.1 fails any cell whose Metal2 lies under a VDD strap.

The ring overhead, ring cell area over the area that the ring encloses, is
468.1 um2 over 892.7 um2, 52 %. This follows (W + 2) / (R W) + 2 / W of the
well study for R = 2 double rows and W = 123 sites between the endcaps.

3 Flow
======

``make block`` runs block/icvara_biasring.tcl in OpenROAD and merges the
routed DEF with the cells' GDS and the kit's cell GDS in KLayout
(icvara/blockgds.py). The script takes these steps:

1. block/island.tcl gives the island's width from its two double rows, and
   floorplan.tcl sizes the core and die around it. create_voltage_domain
   ISLAND covers the two double rows with a gap of one row (3.78 um).
   initialize_floorplan then removes the two rows that the ring rows take and
   keeps the kit rows that abut them. The default gap of six rows removes
   every core row of a block this small.
2. The ring rows are added on icvara_sh, and the island's region gains their
   two boxes, so kit cells are fenced out of them.
3. The island's physical cells (endcaps, taps, fill, wellcaps, corners) are
   created by the script, and every island cell is made a member of the
   ISLAND group and placed with place_inst -location at a FIRM place.
4. pdngen draws Metal1 followpins on every row and VDD and VSS straps on
   Metal4 across the die. pdngen takes a double row's edges for one VSS and
   one VDD rail, which would put VDD on the VSS rail between the rows, so the
   island keeps its single-height CoreSite rows until pdngen has run and gets
   its icvara_dh rows after. pdngen also trims the followpins where they
   cross the island region's left and right edges and adds two short VDD
   straps on Metal4 at the core's edges. The cells' own rails carry the
   supplies across the trimmed spans.
5. block/bias_straps.tcl draws two Metal4 straps for each of VBP and VBN,
   0.24 and 1.04 um in from the island's ends and as tall as the double rows,
   with Via2 and Via3 and a 0.80 by 0.20 um Metal3 landing on every bias
   rail of both double rows. pdngen cannot reach these Metal2 rails
   (PDN-0112). The straps have no block pin.
6. The OUT buffer starts over the driver and each code buffer under or over
   its generator cell, in the kit row next to that cell's double row.
   detailed_placement makes them legal, and filler_placement fills the kit
   rows with sg13g2_fill_2 and sg13g2_fill_1. EN and OUT are placed on the
   left die edge and each CODE bit on the die edge next to its buffer.
7. The placement check of section 3.1, global_route and detailed_route on
   Metal2 to Metal5. The script fails on any detailed-route violation.
8. The database, DEF and Verilog are written. The abstract writer would give
   VBP and VBN, supply nets with no block pin, a PIN of their vias and
   landings, so they are made signal nets for write_abstract_lef alone and
   come out as obstructions.

icvara/blockgds.py labels VBP and VBN on Metal3 (30/25) in the merged top
cell, at the centre of each net's lowest, then leftmost, Metal3 wire in the
routed DEF (``--label VBP --label VBN``), and fails on a net with no such
wire.

In the last run of ``make block`` on this machine the detailed router took
12.6 s (build/block/openroad.log) and reported 25, 16, 19 and 0 violations
after its iterations 0 to 3.

3.1 Placement check
-------------------

check_placement reports DPL-0008 (region placement) for the wellcaps of the
ring row above the island, which lie inside the island's region. Its region
test (checkRegionPlacement in OpenROAD's dpl) takes a cell's grid row as its
core-relative y over the cell's own height, while the grid numbers the rows
in the order of their y coordinates, and a double row is one entry there. A
cell above a double row, or a double-height cell, is therefore tested against
the wrong row. With the island's double rows as the only icvara_dh rows, the
wellcaps above the island are tested against the kit row at 30.24 um.

block/check_placement.tcl reads the report that check_placement writes
(-report_file_name). A region failure passes only when the instance is a
member of the island's group and its own box lies inside one of the region's
boxes, and every other failure stands. A report that check_placement names
in its error but that is missing, unreadable or holds no marker fails, as
does a marker without an instance. check_placement tests only a region's
members, so the script also fails any other instance that overlaps the
island. It leaves the corner cells out of its region test, so the script
tests every member's own box against the region as well.

tests/test_block_placement.py runs the check on the routed database as built
and on changed copies of it in OpenROAD. The cases that must fail are an
island stage moved out of the island, a stage put off the site grid, a
wellcap taken out of the island's group, a corner cell or endcap moved one
site past the island's edge, the kit buffer on a free site inside the island
(where only the script's own intruder test can see it), the driver under the
VDD strap at x = 21.52 um, and a check_placement error other than DPL-0033.
The kit buffer touching the island's edge from outside must pass.

filler_placement also takes the corner cells' icvara_sh sites for free
CoreSite sites of the same size, because it skips CLASS ENDCAP cells. The
kit fillers it puts there are removed before the check.

4 Bias nets in sign-off
=======================

VBP and VBN are labelled inner nets of the block, and signoff takes them as
such. The forms tried are listed below, each with what
``signoff run signoff/icvara.toml --only lvs,lef`` reported. The first three
were run on the previous block, routed with its straps' pins removed and the
labels added, before the generator cells were drawn.

.. list-table:: Forms of VBP and VBN tried in sign-off
   :header-rows: 1
   :widths: 50 50

   * - Form
     - signoff
   * - VBP and VBN in the [[cell]] ports, not in the CDL's .SUBCKT line
     - lvs fails port_order: the .subckt line lacks the configuration's
       ports
   * - VBP and VBN in the ports and the CDL, the abstract as OpenROAD writes
       it for supply nets with no block pin
     - lvs passes; lef fails, the LEF has a VIA where only RECT and POLYGON
       are read
   * - VBP and VBN in the ports and the CDL, written as obstructions
     - lvs passes; lef fails pins, the ports VBP and VBN have no PIN
   * - VBP and VBN inner nets everywhere, labelled on Metal3 in the top cell
     - lvs, lef, drc and routed pass on the block of section 2

In the last form ``signoff extract`` keeps the labelled nets as vbp and vbn
inside the block's subcircuit. ngspice names an inner net by its instance
path, so the ring bench joins the isolbox to xdut.vbn and xdut.vbp and reads
V(xdut.vbp) and V(xdut.vbn). The kit's KLayout LVS takes the two labels as
top-level nets and, with the schematic giving them as inner nets, compared
the previous block as a match.

5 Results
=========

The block is checked by signoff and by the project's isolation check. The
runs and their results are listed below.

.. list-table:: Checks of the block
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run signoff/icvara.toml --only drc,lvs,routed,lef``
     - drc, lvs, routed and lef pass for icvara_biasring, lvs and routed
       with the ladder closed through the span; routed uses every row cell
       of the library
   * - ``make isolation-block``, kit DRC (run_drc.py, no density)
     - 0 violations, 49 s
   * - ``make isolation-block``, kit LVS (run_lvs.py, deep) against
       cells/icvara_biasring.cdl, with the icvara cells written in device by
       device and the kit's CDL for the buffers
     - netlists match, the 33 rppd segments included (section 5.1), 10 s
   * - ``make isolation-block``, bodies
     - 29 NMOS on VBN, 29 PMOS on VBP, the kit buffers' 18 NMOS on VSS and
       18 PMOS on VDD (the deck merges parallel devices)

The kit LVS deck compares cells hierarchically and cannot join the two VSS
rails or the two p-well halves of a double-height cell inside the cell, where
they meet only at the block level. The isolation check therefore writes each
icvara cell of the block's CDL into the top circuit device by device
(``--inline``), and the deck flattens the layout's cells to match. The cells
call each rppd segment as a subcircuit (XRP PT PB VBP rppd w=0.63u l=0.585u),
as ngspice's rppd model is one, and the deck's reader takes a poly resistor
only as an R element with its body net ahead of the model, so the inlined
segment is written as RRP with the same nets and parameters.

5.1 Ladder segments in the kit LVS
----------------------------------

The kit deck leaves every poly resistor whose body lies over drawn nBuLay
out of its resistor layers (its polyres_exclude holds nbulay_drw). The first
generator cells drew nBuLay under their segments as part of the island, and
the deck extracted no rppd in the block. The unit segment now crosses the
VDD rail with its body in a slot of nBuLay (icvara Cell Template, section 4),
1.0 um or more from its cell's sides, where a neighbour's nBuLay reaches.
Three runs of run_lvs.py (deep) on this machine show the change:

.. list-table:: Kit LVS runs on the ladder
   :header-rows: 1
   :widths: 55 45

   * - Layout and schematic
     - Result
   * - the first icvara_vbbspan_1, segments over nBuLay
     - no rppd extracted
   * - icvara_vbbspan_1 as built, slots under its bodies
     - one rppd of w = 0.63 um and l = 9.945 um, the 17 segments in series,
       body on VBP
   * - the block as built, against its joined CDL with the 33 rppd lines
     - netlists match

5.2 Ring
--------

The ring bench (benches/ring.sp) runs the extracted block with EN high and
the kit's isolbox for the island's nBuLay box between VBN, VBP and VSS. It
applies the one-hot code on CODE[7:0], code 0 for the first 18 ns and each
further code for 14 ns. Each code waits for the generated bias to settle (10
ns after power-up for code 0, 7 ns after its step for the others), and the
bench then measures five periods at OUT and averages V(VBP) and V(VBN) between
the first and last rising edge of those periods. ring_post.py takes the bias
error as the worst distance of either average from VDD (1 - k/33) and VDD
k/33 over the codes. The frequencies below are from ``signoff sim
signoff/icvara.toml ring --corner tt_b0 --out /tmp/ring_tt`` and ``--corner
ss_b0``, which took 278 s and 273 s on one thread each, run side by side.

.. list-table:: Ring frequency, GHz
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt_b0
     - 1.4028
     - 1.4229
     - 1.4436
     - 1.4648
     - 1.4865
     - 1.5088
     - 1.5316
     - 1.5553
   * - ss_b0
     - 0.8699
     - 0.8825
     - 0.8954
     - 0.9085
     - 0.9220
     - 0.9357
     - 0.9497
     - 0.9640

The figures of both runs are given below against the specification.

.. list-table:: Ring and bias figures
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Limit
     - tt_b0
     - ss_b0
     - Unit
   * - ring.speedup_pct
     - 7 or more
     - 10.87
     - 10.81
     - %
   * - ring.least_step_pct
     - 0.5 or more
     - 1.44
     - 1.45
     - %
   * - ring.bias_error_mv
     - 8 or less
     - 1.78
     - 2.18
     - mV
   * - ring.settle_ns
     - none
     - 2.95
     - 3.55
     - ns

The bench averages each code from 7 ns after its step, so the bias error is
the part of the settling still left then, toward the previous code's levels.
The well junctions' own current moves the taps far less.

ring.settle_ns is the time from the rise of CODE[4] at the step from code 3
to code 4 until the mean of VBP, and of VBN, over one ring period centred on
each instant stays within a quarter step (VDD/132, 9.1 mV at tt and 8.2 mV
at ss) of the averages that code 4 settles to. The ring puts a ripple on
both nets at its own frequency, so the one-period mean is taken in place of
the instantaneous voltage. ring.settle_ns is a datasheet figure and no
specification row.
The island's bias nets settle to a quarter step in 2.95 ns at tt and 3.55 ns
at ss, against the 8 ns from a register edge to the next launch that the
loop will allow.
tests/test_ring_bench.py holds the post script to the closed form of an
exponential's one-period mean.

tests/test_ring_chain.py compares the tt code-0 frequency with two chains of
the extracted cells, whose stages take VBP and VBN from ideal sources. In the
bare chain (benches/ring_chain.sp) each stage is loaded by one icvara_inv_1,
and four stage delays are timed: an inverter between inverters (24.10 ps),
the inverter ahead of the NAND2 (24.19 ps), the NAND2 with B held high (33.85
ps) and the inverter after it, which takes the NAND2's slower edge (28.99 ps).
Eight of the first and one of each other give a lap T and 1 / (2 T) = 1.787
GHz. The loaded chain (benches/ring_chain_loaded.sp) times the second of two
laps of the ring's eleven stages. Each ring net carries a capacitor to ground
equal to its total capacitance in the extracted block less that of the pins
of the extracted cells on it, and stage10 also carries the pin A capacitance
of icvara_inv_2 in the tt code-0 Liberty (6.085 fF). That wiring is 0.39 to
0.67 fF on ring[1] to ring[8], 1.49 fF on ring[0], 0.99 fF on ring[9], which
passes the driver, and 1.83 fF on ring[10], which runs from stage10 to the
NAND2 below it and to the driver. The test holds the
loaded deck with no loads to 1 % of the bare chain and the ring to 5 % of the
loaded chain with both loads. The figures below are from one run of ``pytest
-s tests/test_ring_chain.py``, whose ring bench gave 1.4028 GHz, as the table
above; the three tests took 341 s.

.. list-table:: Ring against the chains, tt, code 0
   :header-rows: 1
   :widths: 50 25 25

   * - Chain
     - GHz
     - Ring over chain
   * - bare, 1 / (2 T)
     - 1.7865
     - 0.785
   * - loaded, no loads
     - 1.7789
     - 0.789
   * - loaded, driver pin only
     - 1.6257
     - 0.863
   * - loaded, wiring only
     - 1.5587
     - 0.900
   * - loaded, wiring and driver pin
     - 1.4403
     - 0.974

The 2.6 % left with both loads is not explained by the loaded chain, which
puts all wiring capacitance to ground, including the coupling between
neighbouring ring nets that switch in opposite directions.

6 Faults
========

signoff's routed check passed the route probe's block with the island ring
open and with no ring, so the isolation check of the block carries two
planted faults. Each is a patch in tests/faults that signoff applies to a copy
of the project before it runs ``make isolation-block``.

.. list-table:: Planted faults of the block
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Change
     - Isolation check
   * - block_ring_cell_removed
     - one wellcap of the upper ring row left out
     - 29 NMOS bodies on VBN|VSS, VBN joined to VSS, kit LVS mismatch,
       NW.b
   * - block_island_vss_open
     - the Via1 to Via3 stacks that join the island's VSS rails to the VSS
       strap left out
     - kit LVS mismatch

``make isolation-block`` passes on the block as built, so signoff's faults
check counts each fault as caught only by its own failure.
