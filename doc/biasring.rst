.. ============================================================================
..  biasring.rst : bias ring block datasheet
.. ============================================================================

=======================
icvara Bias Ring Block
=======================

1 Design
========

icvara_biasring is the first placed and routed block of the library. An
icvara_nand2_1 and ten icvara_inv_1 stages form a ring oscillator of eleven
inversions in one island of two double rows, closed by the island ring cells.
The NAND2 takes the ring on its inner input A and the enable EN on B, so the
ring runs while EN is high and rests with OUT low while EN is low. The last
stage also drives an icvara_inv_2 in the island, which drives a kit
sg13g2_buf_1 in the kit rows above the island to the OUT port. VBP and VBN
are block inputs. The Vbb generator joins the same block later, and VBP and
VBN then become internal nets.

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
   * - OUT
     - output
     - ring output through icvara_inv_2 and the kit buffer, Metal3 on the
       right die edge
   * - VBP
     - input
     - n-well bias of the island, Metal4 on the lower die edge
   * - VBN
     - input
     - p-well bias of the island, Metal4 on the lower die edge
   * - VDD, VSS
     - supply
     - core supply and ground, Metal4 straps across the die

The netlist is block/icvara_biasring.v, structural Verilog written by hand
with the supply and bias connections under USE_POWER_PINS.
icvara/blockcdl.py writes the block's CDL for LVS from it
(cells/icvara_biasring.cdl, generated and committed), with each instance's
nets in the pin order of the cell's own CDL. cells/icvara_biasring.v is the
behavioural model for users, a square wave at the tt_b0 code-0 frequency of
section 4 while EN is high.

2 Floorplan
===========

The die is 18.72 by 45.36 um (849.14 um2, figure icvara_biasring.area_um2 of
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
     - kit row, abutting the lower ring row on its VDD edge
   * - 7.56
     - icvara_sh
     - MX
     - ring row: icvara_corner_1, 23 icvara_wellcap_1, icvara_corner_1
   * - 11.34
     - icvara_dh
     - MX
     - endcap, tap, enable (icvara_nand2_1), stage1 to stage5, icvara_fill_1,
       tap, endcap
   * - 18.90
     - icvara_dh
     - R0
     - endcap, tap, stage10, driver (icvara_inv_2), stage9, stage8,
       icvara_fill_1, stage7, stage6, tap, endcap
   * - 26.46
     - icvara_sh
     - R0
     - ring row: icvara_corner_1, 23 icvara_wellcap_1, icvara_corner_1
   * - 30.24 to 41.58
     - CoreSite
     - MX, R0, MX
     - kit rows with the buffer and kit fill cells

The island cells span x = 3.36 to 15.36 um, 25 sites. The endcaps and corners
carry the ring 1.00 um past that box, so the island's nBuLay box is 14.00 by
17.12 um, the size that the ring bench gives to the kit's isolbox. Taps stand
19 sites apart in every row, against the tap policy's 28. Each row holds one
icvara_fill_1, so that the block uses every row cell of the library, as
signoff's routed check asks.

The driver stands next to stage10, clear of the Metal4 VDD strap at x = 9.44
to 10.24 um. pdngen drops a Via1 to Via3 stack on every VDD rail under that
strap without regard to the cells' obstructions, and under the strap the
stack shorted the driver's Metal2 jumper, and so its output, to VDD. The kit
LVS of ``make isolation-block`` found the short, and the placement check of
section 3.1 now fails any cell whose Metal2 crosses its VDD rail under a VDD
strap.

The ring overhead, ring cell area over the area that the ring encloses, is
105.2 um2 over 166.9 um2, 63 %, and 84 % with the NWell that lies past the
cell boundary (34.2 um2). This follows (W + 2) / (R W) + 2 / W of the well
study for R = 2 double rows and W = 23 sites between the endcaps.

3 Flow
======

``make block`` runs block/icvara_biasring.tcl in OpenROAD and merges the
routed DEF with the cells' GDS and the kit's cell GDS in KLayout
(icvara/blockgds.py). The script takes these steps:

1. create_voltage_domain ISLAND over the two double rows with a gap of one
   row (3.78 um). initialize_floorplan then removes the two rows that the ring
   rows take and keeps the kit rows that abut them. The default gap of six
   rows removes every core row of a block this small.
2. The ring rows are added on icvara_sh, and the island's region gains their
   two boxes, so kit cells are fenced out of them.
3. The island's physical cells (endcaps, taps, fill, wellcaps, corners) are
   created by the script, and every island cell is made a member of the
   ISLAND group and placed with place_inst -location at a FIRM place.
4. pdngen draws Metal1 followpins on every row and a VDD and a VSS strap on
   Metal4 across the die. pdngen takes a double row's edges for one VSS and
   one VDD rail, which would put VDD on the VSS rail between the rows, so the
   island keeps its single-height CoreSite rows until pdngen has run and gets
   its icvara_dh rows after. pdngen also trims the followpins where they
   cross the island region's left and right edges and adds two short VDD
   straps on Metal4 at the core's edges (x = 2.40 and 16.32 um). The cells'
   own rails carry the supplies across the trimmed spans.
5. block/bias_straps.tcl draws two Metal4 straps for each of VBP and VBN at
   the island's ends, with Via2 and Via3 and a 0.80 by 0.20 um Metal3 landing
   on every bias rail of both double rows, and the VBP and VBN pins at the
   lower ends of the left straps. pdngen cannot reach these Metal2 rails
   (PDN-0112).
6. detailed_placement places the kit buffer, and filler_placement fills the
   kit rows with sg13g2_fill_2 and sg13g2_fill_1.
7. The placement check of section 3.1, global_route and detailed_route on
   Metal2 to Metal5. The script fails on any detailed-route violation.

The run of ``make block`` on this machine took 3.4 s in OpenROAD, 2.9 s of it
in detailed routing. The detailed router reported 6, 4, 3 and 0 violations
after its iterations 0 to 3.

3.1 Placement check
-------------------

check_placement reports DPL-0008 (region placement) for the 22 wellcaps of
the ring row above the island, which lie inside the island's region. Its
region test (checkRegionPlacement in OpenROAD's dpl) takes a cell's grid row
as its core-relative y over the cell's own height, while the grid numbers the
rows in the order of their y coordinates, and a double row is one entry there.
A cell above a double row, or a double-height cell, is therefore tested
against the wrong row. With the island's double rows as the only icvara_dh
rows, the wellcaps above the island are tested against the kit row at
30.24 um.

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
(where only the script's own intruder test can see it), and a check_placement
error other than DPL-0033. The kit buffer touching the island's edge from
outside must pass.

filler_placement also takes the corner cells' icvara_sh sites for free
CoreSite sites of the same size, because it skips CLASS ENDCAP cells. The four
kit fillers it puts there are removed before the check.

4 Results
=========

The block is checked by signoff and by the project's isolation check. The
runs and their results are listed below.

.. list-table:: Checks of the block
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``signoff run signoff/icvara.toml``, drc, lvs, lef and routed
     - pass; routed uses every row cell of the library
   * - ``make isolation-block``, kit DRC (run_drc.py, no density)
     - 0 violations, 45 s
   * - ``make isolation-block``, kit LVS (run_lvs.py, deep) against
       cells/icvara_biasring.cdl, with the icvara cells written in device by
       device and the kit's CDL for the buffer
     - netlists match, 10 s
   * - ``make isolation-block``, bodies
     - 13 NMOS on VBN, 13 PMOS on VBP, kit buffer NMOS on VSS and PMOS on VDD
       (the deck merges the parallel devices of icvara_inv_2)

The kit LVS deck compares cells hierarchically and cannot join the two VSS
rails or the two p-well halves of icvara_inv_2 inside the cell, where they
meet only at the block level. The isolation check therefore writes each
icvara cell of the block's CDL into the top circuit device by device
(``--inline``), and the deck flattens the layout's cells to match.

The ring bench (benches/ring.sp) runs the extracted block with EN high and
the kit's isolbox for the island's nBuLay box, applies each code k as VBP =
VDD (1 - k/33) and VBN = VDD k/33, and measures five periods at OUT after
2 ns. The frequencies below are from ``signoff sim signoff/icvara.toml ring
--corner tt_b0`` and ``--corner ss_b0``, about 70 s each on one thread.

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
     - 1.4246
     - 1.4450
     - 1.4660
     - 1.4875
     - 1.5096
     - 1.5324
     - 1.5558
     - 1.5799
   * - ss_b0
     - 0.8836
     - 0.8963
     - 0.9094
     - 0.9227
     - 0.9364
     - 0.9505
     - 0.9648
     - 0.9795

The speed-up from code 0 to code 7 is 10.90 % at tt_b0 and 10.86 % at ss_b0
against the specification's 7 %, and the least step between codes is 1.43 %
and 1.44 % against 0.5 %. The bias error row waits for the Vbb generator.

tests/test_ring_chain.py compares the tt code-0 frequency with two chains of
the extracted cells. In the bare chain (benches/ring_chain.sp) each stage is
loaded by one icvara_inv_1, and four stage delays are timed: an inverter
between inverters (24.10 ps), the inverter ahead of the NAND2 (24.19 ps), the
NAND2 with B held high (33.85 ps) and the inverter after it, which takes the
NAND2's slower edge (28.99 ps). Eight of the first and one of each other
give a lap T and 1 / (2 T) = 1.787 GHz, and the ring runs at 0.797 of that.
The loaded chain (benches/ring_chain_loaded.sp) times the second of two laps
of the ring's eleven stages. Each ring net carries a capacitor to ground
equal to its total capacitance in the extracted block less that of the pins
of the extracted cells on it, and stage10 also carries the pin A capacitance
of icvara_inv_2 in the tt code-0 Liberty (6.085 fF). That wiring is 0.42 to
1.04 fF on ring[0] to ring[9] and 2.14 fF on ring[10], the net that runs
from stage10 to the NAND2 and the driver. The test holds the loaded deck with
no loads to 1 % of the bare chain and the ring to 5 % of the loaded chain
with both loads. The figures below are from one run of ``pytest -s
tests/test_ring_chain.py``, whose ring bench gives 1.4246 GHz, as the table
above.

.. list-table:: Ring against the chains, tt, code 0
   :header-rows: 1
   :widths: 50 25 25

   * - Chain
     - GHz
     - Ring over chain
   * - bare, 1 / (2 T)
     - 1.7865
     - 0.797
   * - loaded, no loads
     - 1.7789
     - 0.801
   * - loaded, driver pin only
     - 1.6257
     - 0.876
   * - loaded, wiring only
     - 1.5647
     - 0.910
   * - loaded, wiring and driver pin
     - 1.4466
     - 0.985

The wiring takes somewhat more of the difference than the driver's input.
The 1.5 % left with both loads is not explained by the loaded chain, which
puts all wiring capacitance to ground, including the coupling between
neighbouring ring nets that switch in opposite directions.

5 Faults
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
     - 13 NMOS bodies on VBN|VSS, kit LVS mismatch, NW.b
   * - block_island_vss_open
     - the Via1 to Via3 stacks that join the island's VSS rails to the VSS
       strap left out
     - kit LVS mismatch (the island's VSS is a net of its own)

On this block, signoff's routed check also fails both faults, the first by
the NWell notch that the missing wellcap leaves (NW.b) and the second in its
lvs, because the cells' VSS labels do not reach the top cell. The kit deck's
comparison stands in for the cases that signoff passed in the probe, and
signoff/pending names them with 'tool:' reasons.
