.. ============================================================================
..  icvara_inv_2.rst : biased inverter, X2 drive, datasheet
.. ============================================================================

===========================
icvara_inv_2 Inverter, X2
===========================

1 Design
========

icvara_inv_2 is the library's X2 inverter, Y = !A, with its PMOS bodies on
the n-well bias VBP and its NMOS bodies on the p-well bias VBN. Each half of
the double-height cell holds one NMOS and one PMOS of the sizes of
icvara_inv_1, so the cell carries the devices of sg13g2_inv_2. One gate line
runs from the lower NMOS to the upper one on poly, under the VDD rail. The
drain strips of the two halves are joined by a Metal2 jumper between the two
VBP rails, with a Via1 at y = 3.235 um below the VDD rail and at y = 4.325 um
above it (icvara Cell Template, section 1).

The cell's pins are listed below, with their layers and places from the LEF.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 14 34 40

   * - Pin
     - Direction
     - Function
     - Layer, place in um
   * - A
     - input
     - data input
     - Metal1, x 0.30 to 0.66, y 1.64 to 1.90
   * - Y
     - output
     - inverted data output
     - Metal1, x 0.855 to 1.065, y 0.47 to 3.135 and 4.425 to 7.09
   * - VDD
     - supply
     - core supply
     - Metal1 rail, y 3.56 to 4.00
   * - VSS
     - supply
     - ground
     - Metal1 rails, y -0.22 to 0.22 and 7.34 to 7.78
   * - VBP
     - bias
     - n-well bias, PMOS bodies
     - Metal2 rails, y 2.68 to 2.88 and 4.68 to 4.88
   * - VBN
     - bias
     - p-well bias, NMOS bodies
     - Metal2 rails, y 1.16 to 1.36 and 6.20 to 6.40

The two Y shapes are one pin, joined in the cell by the jumper, and a route
may reach either. The cell is 1.44 by 7.56 um, three icvara_dh sites, with
an area of 10.886 um2. The schematic holds the four devices below.

.. list-table:: Devices
   :header-rows: 1
   :widths: 12 22 22 14 14

   * - Device
     - Model
     - Drain, gate, source, body
     - W, um
     - L, um
   * - MN0, MN1
     - sg13_lv_nmos
     - Y, A, VSS, VBN
     - 0.74
     - 0.13
   * - MP0, MP1
     - sg13_lv_pmos
     - Y, A, VDD, VBP
     - 1.12
     - 0.13

A cell with a jumper across its VDD rail must not stand under a Metal4 VDD
strap, because a via stack that pdngen drops on the rail there shorts Y to
VDD. The bias ring block's placement check fails such a cell.

2 Delay against Bias Code
=========================

The delays below are the Liberty values of the arc A to Y at 0.0966 ns input
slew and 0.0234 pF load, the point of the Verilog model's specify delays.
They are printed by ``python3 doc/cells/code_table.py icvara_inv_2``, which
reads the sixteen Liberty files of the library.

.. list-table:: Mean of rise and fall delay of A to Y, ps
   :header-rows: 1
   :widths: 10 22 22 22 22

   * - Code
     - tt, 1.20 V, 25 C
     - tt speed-up
     - ss, 1.08 V, 125 C
     - ss speed-up
   * - 0
     - 80.30
     - 0.00 %
     - 105.10
     - 0.00 %
   * - 3
     - 78.08
     - 2.83 %
     - 102.08
     - 2.96 %
   * - 7
     - 74.91
     - 7.19 %
     - 97.99
     - 7.25 %

3 Comparison with sg13g2_inv_2
==============================

icvara_inv_2 at code 0 is compared with the kit's sg13g2_inv_2 in one deck,
on the netlists that ``signoff extract`` writes for both cells. Each cell is
driven by a cell of its own kind that carries four loads, itself drives four
of its kind, and has supplies of its own. One 40 ps ramp drives both shaping
cells, and delays are taken at 50 % of VDD. icvara_inv_2 gets VBP = VDD and
VBN = 0, and the kit cell's bodies are tied inside the cell. Leakage is the
power of a lone cell's supply and input sources at the operating point of
each input state. The figures come from ``python3 -m pytest -s
tests/test_kit_fo4.py``, and the kit cell's area is the figure of its
Liberty.

.. list-table:: icvara_inv_2 at code 0 against sg13g2_inv_2
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - icvara_inv_2
     - sg13g2_inv_2
     - Ratio
   * - Area, um2
     - 10.886
     - 7.2576
     - 1.50
   * - tt FO4 rise / fall, ps
     - 60.26 / 67.26
     - 57.39 / 64.36
     - 1.050 / 1.045
   * - ss FO4 rise / fall, ps
     - 95.51 / 105.55
     - 90.61 / 100.44
     - 1.054 / 1.051
   * - tt leakage, A = 0 / A = 1, pW
     - 74.96 / 157.03
     - 74.96 / 157.03
     - 1.00
   * - ss leakage, A = 0 / A = 1, pW
     - 263.83 / 949.99
     - 263.57 / 949.98
     - 1.00

The two cells hold the same devices, so they leak alike. icvara_inv_2 is
about 5 % slower in FO4. Its extracted wiring, 2.71 fF in the pex figures of
``signoff run signoff/icvara.toml``, includes the drain strips of both halves
and the jumper. The test holds each edge within 10 % and the leakage within
2 % of the kit cell's. The area is 1.5 times the kit cell's, the most that the sign-off area
goal allows.

The same deck gives the input slew at the cell under test and its FO4 load,
four times the Liberty capacitance of A. The Liberty delay at that slew and
load in the tt code-0 table is 1.023 times the deck's rise delay and 0.960
times its fall delay, and the test holds both to 10 %.
