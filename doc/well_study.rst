.. ============================================================================
..  well_study.rst : isolated p-well island, ring cells and kit decks
.. ============================================================================

=========================
icvara Well Study
=========================

1 Island Construction
=====================

Every NMOS of an icvara island sits in a p-well isolated from the substrate by
nBuLay under the whole island and a closed ring of NWell over nBuLay around
it. The p-well is tied to VBN through the p-taps of icvara_tap_1, and the
NWell bands and the ring are tied to VBP through its ntap1. The kit's KLayout
LVS deck takes a p-well as isolated where it is nBuLay inside a hole of NWell,
and its DRC checks the construction as nmosi (SG13G2 Layout Rules, sections
6.5 and 6.6).

The ring is built from three cells, each 1.00 um wide in NWell and nBuLay,
with the NWell and nBuLay edges flush on the outside.

.. list-table:: Ring cells
   :header-rows: 1
   :widths: 22 18 60

   * - Cell
     - Site
     - Ring
   * - icvara_endcap_1
     - icvara_dh
     - x = -1.00 to 0 on its outer side, over the full 7.56 um height
   * - icvara_wellcap_1
     - icvara_sh
     - y = 0 to 1.00 along its VSS edge, 0.07 um of NWell and 0.26 um of
       nBuLay past each side
   * - icvara_corner_1
     - icvara_sh
     - the wellcap ring carried on to x = -1.00 on its outer side

The geometry, the rules that fix each value and the placement of the ring
cells are given in the icvara Cell Template datasheet, sections 1.1 and 2.

2 Island Test Array
===================

icvara_island_array holds two double rows, the lower one R0 and the upper one
MX. Each row is an endcap, a tap, five icvara_inv_1, a tap and an endcap
flipped, 21 sites in all. The inverters are placed R0, MY, R0, R0 and MY in
the lower row and MY, MY, R0, R0 and R0 in the upper one, so each side of an
inverter meets each side of another inverter and a tap somewhere in the
array.
A ring row of a corner, 19 wellcaps and a corner lies below the island (MX)
and above it (R0). Four Metal3 straps join the rails of every row to the
ports VDD, VSS, VBP and VBN, and a p-tap outside the ring ties the substrate
to VSS, as the kit rows of a block would. Each inverter's A and Y are ports
of their own (A0 to A9, Y0 to Y9).

The array is a cell of the library (row = false in signoff/icvara.toml). Its
schematic, cells/icvara_island_array.cdl, is written by hand and lists the
twenty MOSFETs flat. The recipe icvara/recipes/island.py writes its Magic
script, which reads the built GDS of each cell with ``gds readonly true`` and
writes the array's GDS and LEF.

3 Isolation Check
=================

``make isolation`` runs icvara/isolation.py on every island array. It passes
only when all of the following hold.

- The kit's DRC (run_drc.py with its extra rule set, one thread) finds no
  violation. Density rules are left out, because a test array is not a
  filled tile.
- The kit's KLayout LVS deck (run_lvs.py, deep mode) reports that the
  extracted netlist matches the hand-written schematic.
- In the deck's extracted netlist every NMOS body is on the net VBN, and no
  net joins VBN with any other label.

A missing or unreadable result database, log or netlist, a crash or a
time-out fails the check. Deep mode is used because flat mode joins each
inverter's own pin labels with the array's port labels (A|A0), which the
deck's strict top-level port check refuses.

The planted fault island_ring_open (tests/faults/island_ring_open.patch)
leaves out the middle wellcap of the ring row above the island. signoff runs
it as a [[fault]] of signoff/icvara.toml, which must make ``make isolation``
fail with a net that joins VBN and VSS.

4 Results
=========

The decks reported the following on the array and on the open ring of the
planted fault. The array figures come from ``make isolation`` on the 8-core
build machine. The open ring was run the same way in a copy of the project
with the fault's patch applied, and ``signoff run signoff/icvara.toml --only
lvs,drc -v`` was run on that copy.

.. list-table:: Deck results
   :header-rows: 1
   :widths: 28 36 36

   * - Check
     - icvara_island_array
     - One wellcap left out
   * - Kit DRC
     - no violation, 25.0 s
     - NW.b 1 (the 0.34 um gap), V1.c 3 and V1.c1 1 (the VDD strap's Via1
       where the missing wellcap's VDD rail was)
   * - Kit LVS, comparison
     - netlists match, 5.6 s
     - netlists do not match
   * - Kit LVS, NMOS bodies
     - 10 on VBN
     - 10 on VBN|VSS
   * - Kit LVS, PMOS bodies
     - 10 on VBP
     - 10 on VBP
   * - signoff lvs
     - 20 devices and 24 ports match
     - 20 devices and 24 ports match
   * - signoff drc
     - no violation
     - NW.b, V1.c and V1.c1 as the kit DRC

signoff's lvs takes any p-well over nBuLay as isolated and passes the open
ring, as the planning probe found. The project's isolation check stands in for
it, and the gap is listed in signoff/pending as tool:lvs:isolated_pwell. A
single missing wellcap also leaves an NWell notch narrower than NW.b (0.62 um),
so the kit DRC flags it too. A gap of 0.62 um or more would pass DRC, as the
probe's open ring did, and only the body check would fail it.

In ``signoff run signoff/icvara.toml`` the ring cells pass drc, lvs, pex, lef
and original. Its abutment check places two single-height ring cells in a
7.56 um row beside taps and inverters, where the ring meets their p-wells.
That junction never occurs in an island, and no ring cell whose ring reaches
its sides can pass it. The failing items are listed in signoff/pending with a
'tool:' reason, and the kit DRC of the array, which holds every junction the
ring cells and the row cells make, stands in.

The kit's LVS deck reads well labels from NWell.text (31/25), which Magic
does not write. On the array every PMOS body still came out on VBP, because
the NWell joins VBP through each tap's ntap1 and the labelled Metal2 rails. An
island therefore needs no NWell.text label.

5 Decision
==========

By the decision rule of the icvara Architecture (section 3.2), the NMOS body goes to VBN when
the kit's DRC is clean on the island array and its LVS deck reports every
NMOS body on VBN. Both held, and no kit rule refused the isolated p-well. The
template keeps nBuLay under every cell, the tap cell keeps its p-taps on VBN,
and the fallback (NMOS body at ground, reverse n-well bias from a supply pin)
is not taken.

6 Area
======

The array and its ring take the areas below. Cell areas are the figures of
``signoff run signoff/icvara.toml`` (figure CELL.area_um2), and the sums are
computed from them.

.. list-table:: Array area
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - Area, um2
     - Share
   * - Enclosed cells: 4 icvara_tap_1 and 10 icvara_inv_1
     - 137.9
     - 100 %
   * - Ring cells: 4 icvara_endcap_1, 4 icvara_corner_1 and 38
       icvara_wellcap_1
     - 90.7
     - 66 %
   * - Ring NWell past the cell boundary, 1.00 um on each side over 17.12 um
     - 34.2
     - 25 %
   * - Placed cells, 10.08 by 22.68 um
     - 228.6
     -
   * - Whole layout with the substrate tie (figure
       icvara_island_array.area_um2)
     - 310.5
     -

The ring overhead, ring cell area over the area of the cells it encloses, is
66 % on this array, and 91 % with the NWell that lies past the cell boundary.
For an island of R double rows and W sites between its endcaps, the ring cell
area over the enclosed area is (W + 2) / (R W) + 2 / W, so it falls to 31 %
for four double rows of 40 sites.

7 Open Points
=============

No kit row has been placed against the VDD edge of a wellcap row yet. The
distances that allow it (NW.b1, NBL.d and NBL.e, icvara Cell Template,
section 1.1) are checked only as template numbers until the routed bias ring
block places kit rows there. The point is listed in signoff/pending as
plan:check:wellcap_kit_row.
