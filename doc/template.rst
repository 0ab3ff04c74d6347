.. ============================================================================
..  template.rst : double-height cell template datasheet
.. ============================================================================

===========================
icvara Cell Template
===========================

1 Geometry
==========

Every icvara cell spans two rows of the SG13G2 standard-cell pitch (3.78 um)
on its own site, icvara_dh, 0.48 by 7.56 um, declared in lef/icvara_site.lef.
Both outer rails carry VSS and are shared with the rows above and below, and
VDD runs in the middle. The PMOS devices sit in one NWell band around the VDD
rail, which is tied to VBP, and the NMOS devices in the two p-well halves,
which lie over nBuLay and are tied to VBN. The values below are held in
icvara/template.py, which every layout recipe imports, and are checked against
the kit rules named beside them whenever a recipe runs. All values are in um.

.. list-table:: Template values
   :header-rows: 1
   :widths: 34 26 40

   * - Item
     - Value
     - Rule that fixes it
   * - Site
     - 0.48 by 7.56, SYMMETRY X Y
     - width a whole number of sites
   * - VSS rails, Metal1
     - 0.44 wide, centred on y = 0 and 7.56
     - shared with the neighbouring rows
   * - VDD rail, Metal1
     - 0.44 wide, centred on y = 3.78
     - rail.vdd (0.44), M1.e to the pads of the unit rppd segment
   * - NWell band
     - y = 1.53 to 6.03, 0.92 past each side
     - nmosi.c, Magic's PNP recognition (section 4)
   * - pSD band
     - y = 1.60 to 5.96, full cell width
     - pSD.c, pSD.j (which also meets pSD.d)
   * - nBuLay
     - whole cell, 1.00 past each side, 0.84 past top and bottom, with a slot
       under the rppd bodies of the Vbb cells (section 4)
     - nmosi.b, NBL.b
   * - NMOS row
     - y = 0.40 to 1.14 and 6.42 to 7.16
     - W up to 0.74, row.nmos (0.74)
   * - PMOS row
     - y = 2.40 to 3.52 and 4.04 to 5.16
     - W up to 1.12, row.pmos (1.12), NW.c
   * - NMOS Activ to NWell
     - 0.39
     - nmosi.c (0.39)
   * - VBN rails, Metal2
     - 0.20 wide, centred on y = 1.26 and 6.30
     - M2.a, M2.b
   * - VBP rails, Metal2
     - 0.20 wide, centred on y = 2.78 and 4.78
     - M2.a, M2.b, jumper (0.68)
   * - Well labels
     - VBP on NWell.pin (31/2), VBN on Substrate.text (40/25) in each p-well
       half
     - section 4
   * - Signal pins
     - Metal1, centred on the 0.48 site grid in x
     -

The bias rails repeat with the 7.56 um row pitch and sit 1.52 um apart. The set
is mirror-symmetric about y = 3.78, so a cell flipped about the x axis puts
VBP on VBP and VBN on VBN. No bias rail comes within M2.b (0.21 um) of the
Metal2 landing of a Via1 on a supply rail. Vertical Metal2 inside a cell is
used only between the rails, and signal routes cross them on Metal3.

A cell that uses both halves joins them across the VDD rail with a Metal2
jumper that runs between the two VBP rails, with a Via1 on each side of the
VDD rail. Each VBP rail therefore keeps 0.68 um from the VDD rail (the
jumper rule), which is M1.b (0.18 um) from the via's Metal1 landing to the
VDD rail, a Via1 of 0.19 um with an end cap of 0.05 um above and below it
on both metals, and M2.b (0.21 um) from its Metal2 landing to the VBP rail.
The rails' edges at y = 2.88 and 4.68 leave exactly that room against the
VDD rail (3.56 to 4.00). A jumper's via centre lies at y = 3.235 below the
rail and 4.325 above it.

The check judges each device row by the room it reserves, not by the device
that a recipe draws in it. nmosi.c and pSD.j are measured from the top of the
NMOS row, and NW.c and pSD.c from the bottom of the PMOS row, although
icvara_inv_1 draws its NMOS up from the bottom of its row and its PMOS down
from the top of its row. This is meant. A row is room that any cell of the
library may fill, so the rules must hold for a device as wide as the row. The
check is therefore stricter than the kit for a row taller than its devices.
For example, an NMOS row that reaches y = 1.16 or 1.23 is refused, although
the 0.74 um NMOS drawn from y = 0.40 keeps nmosi.c. Each row must also be at
least as tall as the widest device of its kind that the library draws
(row.nmos and row.pmos, from MN0 and MP0 of icvara_inv_1), so that no recipe
finds its row too small. Like magic.pnp, these two are library limits, not kit
rules. rail.vdd is a library limit too. The unit rppd segment of the Vbb
cells crosses the VDD rail, and its end pads keep M1.e (0.22 um) only from a
rail no wider than 0.44 um.

The recipes draw rails, and some labels, centred on a coordinate. The check
(grid.half) therefore asks that half of each rail width, the site width and
the ring width lies on the 0.005 um grid. It also asks this of the centres of
the VBN and VBP well labels. Otherwise an edge falls half a grid step off the
grid, and the recipe refuses the template.

1.1 Island Ring
---------------

An island is closed by a ring of NWell over nBuLay, 1.00 um wide, around its
p-well. The endcaps carry the ring on the row ends, and two rows of
single-height ring cells carry it along the top and bottom edges. These rows
use their own site, icvara_sh, 0.48 by 3.78 um, declared in
lef/icvara_site.lef. The ring values below are held in icvara/template.py and
checked with the other template values. All values are in um.

.. list-table:: Island ring values
   :header-rows: 1
   :widths: 34 26 40

   * - Item
     - Value
     - Rule that fixes it
   * - Ring width, NWell and nBuLay flush
     - 1.00
     - nmosi.d (0.62), NBL.a (1.00) for the wellcap's nBuLay
   * - Endcap ring
     - x = -1.00 to 0, full cell height, on the outer side
     - nmosi.c across the endcap (0.48 to the first Activ)
   * - Wellcap ring
     - y = 0 to 1.00 above the VSS edge
     - nmosi.c (0.39) to NMOS Activ at 0.40 across the row edge
   * - Wellcap NWell past each side
     - 0.07
     - NW.a (0.62) for a lone one-site cell
   * - Wellcap nBuLay past each side
     - 0.26
     - NBL.a (1.00) for a lone one-site cell
   * - Corner ring
     - on to x = -1.00, flush with the endcap ring
     -
   * - Wellcap row height left outside the ring
     - 2.78
     - NW.b1 (1.80) and NBL.d (2.20) to the NWell of a kit row, which
       reaches 0.24 past its cell edge; NBL.e (1.00) to its N+ Activ, 0.31
       inside its edge

A wellcap row has VSS on the island edge, shared with the island's outer VSS
rail, and VDD on its outer edge, so it lines up with the kit's rows and their
followpins. The kit distances above let a kit row abut a wellcap row on its
VDD edge. The overhangs of the wellcap are the least that a lone cell needs,
so a wellcap row is closed only when every site holds a wellcap or a corner.
A missing wellcap leaves a gap of 0.34 um in the ring.

2 Cells
=======

The cells below are drawn on the template. Areas are the figures of
``signoff run signoff/icvara.toml`` (figure CELL.area_um2).

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 22 10 14 14 40

   * - Cell
     - Sites
     - Size
     - Area, um2
     - Contents
   * - icvara_inv_1
     - 3
     - 1.44 x 7.56
     - 10.886
     - NMOS 0.74/0.13 on VBN, PMOS 1.12/0.13 on VBP, lower half only
   * - icvara_inv_2
     - 3
     - 1.44 x 7.56
     - 10.886
     - one NMOS 0.74/0.13 and one PMOS 1.12/0.13 in each half, one gate line
       under the VDD rail, drains joined by a Metal2 jumper
   * - icvara_nand2_1
     - 3
     - 1.44 x 7.56
     - 10.886
     - two NMOS 0.74/0.13 in series in the lower half, one PMOS 1.12/0.13 in
       each half, outer gate line across the VDD rail on poly, drains joined
       by a Metal2 jumper
   * - icvara_vbbslice_1
     - 15
     - 7.20 x 7.56
     - 54.432
     - P and N unit rppd segments (0.63/0.585) in two columns across the VDD
       rail, right of the pass PMOS and 1.0 um clear of the right side, a
       select inverter, a pass PMOS of eight 1.12/0.13 fingers, four in each
       PMOS row on shared gate lines with PT joined by Metal2 jumpers, and a
       pass NMOS of six 0.74/0.13 fingers in the lower NMOS row
   * - icvara_vbbhead_1
     - 15
     - 7.20 x 7.56
     - 54.432
     - code-0 slice, drawn as icvara_vbbslice_1 with the P segment and the
       pass PMOS on the VDD rail and the N segment and the pass NMOS on the
       VSS rail
   * - icvara_vbbspan_1
     - 47
     - 22.56 x 7.56
     - 170.554
     - 17 unit rppd segments (0.63/0.585) in series, one column each across
       the VDD rail, joined by Metal1 straps above and below it, ten left
       and seven right of the ties of a tap of its own (sites 26 and 27),
       which the strap between them crosses on Metal2
   * - icvara_tap_1
     - 2
     - 0.96 x 7.56
     - 7.258
     - ntap1 in each NWell half to both VBP rails, p-tap in each p-well half
       to both VBN rails
   * - icvara_endcap_1
     - 1
     - 0.48 x 7.56
     - 3.629
     - wells, nBuLay, rails and the island ring on its outer side, LEF
       CLASS ENDCAP PRE
   * - icvara_fill_1
     - 1
     - 0.48 x 7.56
     - 3.629
     - wells, pSD band, nBuLay and rails with no device, fills a gap in an
       island row, LEF CLASS CORE SPACER
   * - icvara_wellcap_1
     - 1 (icvara_sh)
     - 0.48 x 3.78
     - 1.814
     - island ring along the top and bottom rows, VSS and VDD rails
   * - icvara_corner_1
     - 1 (icvara_sh)
     - 0.48 x 3.78
     - 1.814
     - island ring corner, the wellcap ring carried on to the outer edge,
       LEF CLASS ENDCAP TOPLEFT

The ring cells are placed only around an island, as below. The endcap and
corner are drawn for the left end and are flipped (MY) at the right end.

.. list-table:: Ring cell placement
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Left end, inner sites, right end
     - Orientation
   * - Ring row below the island
     - corner, wellcaps, corner
     - MX, MX, R180
   * - Island double rows
     - endcap, tap, cells, tap, endcap
     - the row's R0 or MX, MY or R180 at the right end
   * - Ring row above the island
     - corner, wellcaps, corner
     - R0, R0, MY

A ring cell never sits beside a logic cell or a tap in a row, because its
ring reaches its side.

In a logic cell the wells are not tied. Its NWell band carries a VBP label and
each p-well half a VBN label, and each bias rail carries its own label, so VBP
and VBN are ports in several labelled pieces that the tap cell joins. The tap
cell labels its wells the same way, so a tap whose ntap1 is tied anywhere but
the VBP rails shorts two ports and fails lvs.

3 Tap Policy
============

The tap policy is fixed for every row of an island and is given below.

.. list-table:: Tap policy
   :header-rows: 1
   :widths: 45 25 30

   * - Item
     - Value
     - Kit rule or recommendation
   * - Greatest distance between taps in a row
     - 13.44 um (28 sites)
     - LU.a and LU.b, 20 um
   * - Greatest distance from a device to a tap
     - 6.72 um
     -
   * - p-well area per p-tap, worst case
     - 41 um2 (13.44 by 3.06)
     - one contact per 50 um2 of isolated p-well (SG13G2 Layout Rules,
       section 6.5, note 4)
   * - Ties in icvara_tap_1
     - two ntap1 and two p-taps, 0.30 by 0.42
     -
   * - Row ends
     - icvara_endcap_1
     - nmosi.b at the end taps, nmosi.c to the ring

A p-well stripe between two abutted rows is 3.06 um tall, from the NWell band
of one row to that of the next. The worst case counts one p-tap for each tap
position, although the taps of both rows feed the stripe.

4 Changes for the Magic-Drawn Cells
===================================

The layouts are written by Magic 8.3 from the scripts that the recipes
generate, so a few template items are drawn in the form that Magic's IHP
technology gives. None of them moves a template value.

- nBuLay is drawn on Magic's dnwell layer. Magic also writes nBuLay under any
  NWell that holds an ntap1, which in icvara_tap_1 lies inside the drawn
  nBuLay.
- The kit's KLayout LVS deck takes no poly resistor whose body lies over
  drawn nBuLay, so the body of every rppd segment of the Vbb cells stands in
  a slot of nBuLay. Each segment crosses the VDD rail with its body under the
  rail, inside the nBuLay that the kit's DRC derives 1.0 um inside the NWell
  band, so the derived and drawn layers together leave no hole (NBL.a,
  NBL.b). Bodies side by side share one slot, because the NWell over nBuLay
  between two slots would be narrower than nmosi.d allows. The slots are cut
  in the GDS after Magic has written it (icvara/slot.py, run by make), because
  Magic writes nBuLay over any NWell that holds an ntap1, as the span's own
  tap does. A body keeps 1.0 um from the cell's sides, where a neighbour's
  nBuLay overhang reaches.
- Magic generates pSD only around P+ diffusion. The pSD band and the pSD
  around the p-taps are therefore given as mask hints (the MASKHINTS_PSD
  property), which Magic adds to its pSD output.
- The pSD around a p-tap ends 0.155 um inside each side of the tap cell and
  0.15 um above and below the tie. Two tap cells then abut with a pSD gap of
  exactly pSD.b (0.31 um), the area meets pSD.k (0.25 um2), and N+ Activ that
  a neighbouring cell draws 0.025 um or more from its side keeps pSD.d
  (0.18 um). icvara_nand2_1 draws its NMOS stack 0.16 um from each side.
- icvara_tap_1 is two sites wide. A one-site tap abutted with another put the
  ties 0.18 um apart, under Act.b (0.21 um).
- Each contact strip holds the most cuts that leave the Metal1 end cap of
  M1.c1 (0.05 um), because Magic fills a contact area with cuts and the area
  itself is the Metal1 around them. The drain strip of the PMOS stops M1.b
  (0.18 um) short of the VDD rail, so it holds two cuts where the source strip
  holds three.
- Magic writes the VBP well label on NWell.pin (31/2) as a port and the VBN
  labels on Substrate.text (40/25). It writes no NWell.text (31/25), which the
  kit's KLayout LVS deck reads. The Magic extraction that signoff runs reads
  31/2. On an island the kit's deck does not need 31/25, because the NWell
  joins VBP through each tap's ntap1 and the labelled Metal2 rails. In the
  well study every PMOS body of the island array came out on VBP.
- Magic loses the MASKHINTS_PSD property when it saves a cell to .mag and
  reads it back. The island array therefore reads its cells from their built
  GDS with ``gds readonly true``, which writes each cell back unchanged.
- Magic writes Substrate drawing (40/0) over each p-tap. The kit's KLayout
  LVS deck uses that layer, together with a ptap1 label, to mark ptap1
  devices.

The magic.pnp limit of icvara/template.py records a behaviour of Magic's IHP
GDS reader, not a kit rule: P+ diffusion inside NWell over nBuLay narrower
than 2.28 um is read as the emitter of a vertical PNP. The NWell overhang of
0.92 um keeps even a one-site cell at 2.32 um.

5 Column Layer
==============

Cells larger than a device pair are drawn through a column layer
(icvara/recipes/columns.py) instead of rectangle arithmetic. A diffusion row
is a sequence of columns: a contact, a gate, a shared diffusion without a
contact between two gates in series, or a break. Each column's width comes
from the kit rules of icvara/template.py, and each device is read from the
cell's hand-written CDL and checked for its model, its width against the
template row, its gate net and the nets on both sides of its gate. Every
shape that the layer draws carries its net, and the layer's own check
reports two nets closer than their rule, shorts and opens before Magic runs.
The kit's DRC deck remains the judge of everything else (end caps, least
areas and enclosures of vias).

The layer draws the devices of icvara_inv_1 and icvara_nand2_1 (Activ,
contacts and gate poly inside each row's band) exactly as their recipes do.
The differences are wiring, not devices, and tests/test_columns_cells.py
holds them in its table of expected differences: the input contacts of both
cells, and in icvara_nand2_1 0.044 um2 of poly where the outer gate jogs to
its bypass and where the B contact's pad lies above the upper PMOS. The two
recipes themselves are unchanged, because their Liberty is characterised on
the layouts they draw.

The layer comes with a maze router on poly, Metal1 and Metal2
(icvara/recipes/router.py). No cell is routed by it yet.
