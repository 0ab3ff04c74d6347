.. ============================================================================
..  icvara_nand2_1.rst : biased two-input NAND datasheet
.. ============================================================================

===========================
icvara_nand2_1 NAND2, X1
===========================

1 Design
========

icvara_nand2_1 is the library's two-input NAND, Y = !(A & B), with the
devices of sg13g2_nand2_1, its PMOS bodies on the n-well bias VBP and its
NMOS bodies on the p-well bias VBN. The lower half holds the NMOS stack, with
B next to VSS and A next to Y, and the PMOS of input A, whose gate is the
stack's A gate line carried on upward. The gate line of B jogs aside
between the rows to pass the lower PMOS, crosses the VDD rail on poly and
forms the PMOS of input B in the upper half. The Y strips of the two halves
are joined by a Metal2 jumper between the two VBP rails, with a Via1 at
y = 3.235 um below the VDD rail and at y = 4.325 um above it (icvara Cell
Template, section 1).

The NMOS stack's Activ runs to 0.16 um from each side of the cell. The p-tap
pSD of icvara_tap_1 stops 0.155 um inside the tap's sides, so the two keep
pSD.d (0.18 um) when they abut.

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
     - data input, next to Y in the stack
     - Metal1, x 0.30 to 0.81, y 1.64 to 1.90
   * - B
     - input
     - data input, next to VSS in the stack
     - Metal1, x 0.30 to 0.66, y 5.25 to 5.51
   * - Y
     - output
     - inverted AND of A and B
     - Metal1, x 0.855 to 1.235, y 0.47 to 1.07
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

The rest of Y's metal, the jumper included, is an obstruction in the LEF. The
cell is 1.44 by 7.56 um, three icvara_dh sites, with an area of 10.886 um2.
The schematic holds the four devices below.

.. list-table:: Devices
   :header-rows: 1
   :widths: 12 22 22 14 14

   * - Device
     - Model
     - Drain, gate, source, body
     - W, um
     - L, um
   * - MN0
     - sg13_lv_nmos
     - Y, A, N1, VBN
     - 0.74
     - 0.13
   * - MN1
     - sg13_lv_nmos
     - N1, B, VSS, VBN
     - 0.74
     - 0.13
   * - MP0
     - sg13_lv_pmos
     - Y, A, VDD, VBP
     - 1.12
     - 0.13
   * - MP1
     - sg13_lv_pmos
     - Y, B, VDD, VBP
     - 1.12
     - 0.13

A cell with a jumper across its VDD rail must not stand under a Metal4 VDD
strap, because a via stack that pdngen drops on the rail there shorts Y to
VDD. The bias ring block's placement check fails such a cell.

2 Delay against Bias Code
=========================

The delays below are the Liberty values of each arc at 0.0966 ns input slew
and 0.0234 pF load, the point of the Verilog model's specify delays, as the
mean of rise and fall. They are printed by ``python3 doc/cells/code_table.py
icvara_nand2_1``, which reads the sixteen Liberty files of the library. B,
the input next to VSS, is the slower one.

.. list-table:: Mean delay to Y, ps
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - tt, A
     - tt, B
     - tt, B speed-up
     - ss, A
     - ss, B
     - ss, B speed-up
   * - 0
     - 136.25
     - 138.02
     - 0.00 %
     - 198.12
     - 202.13
     - 0.00 %
   * - 3
     - 131.75
     - 133.28
     - 3.56 %
     - 191.13
     - 194.87
     - 3.73 %
   * - 7
     - 125.68
     - 126.84
     - 8.81 %
     - 181.81
     - 185.18
     - 9.15 %

The tt figures are at 1.20 V and 25 C, the ss figures at 1.08 V and 125 C.

3 Comparison with sg13g2_nand2_1
================================

icvara_nand2_1 at code 0 is compared with the kit's sg13g2_nand2_1 in one
deck, on the netlists that ``signoff extract`` writes for both cells. Each
cell is driven on one input with the other held high, by a cell of its own
kind that carries four loads on the same input, and itself drives four of
its kind on that input. Each has supplies of its own. One 40 ps ramp drives
both shaping cells, and delays are taken at 50 % of VDD. icvara_nand2_1 gets
VBP = VDD and VBN = 0. Leakage is the power of a lone cell's supply and input
sources at the operating point of each input state. The figures come from
``python3 -m pytest -s tests/test_kit_fo4.py``, and the kit cell's area is
the figure of its Liberty.

.. list-table:: icvara_nand2_1 at code 0 against sg13g2_nand2_1
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - icvara_nand2_1
     - sg13g2_nand2_1
     - Ratio
   * - Area, um2
     - 10.886
     - 7.2576
     - 1.50
   * - tt FO4 on A, rise / fall, ps
     - 88.61 / 95.90
     - 89.63 / 95.75
     - 0.989 / 1.002
   * - tt FO4 on B, rise / fall, ps
     - 90.87 / 98.20
     - 86.39 / 92.54
     - 1.052 / 1.061
   * - ss FO4 on A, rise / fall, ps
     - 142.80 / 151.33
     - 144.31 / 150.28
     - 0.990 / 1.007
   * - ss FO4 on B, rise / fall, ps
     - 145.66 / 157.64
     - 138.14 / 147.62
     - 1.054 / 1.068
   * - tt leakage, AB = 00 / 01 / 10 / 11, pW
     - 41.12 / 61.21 / 35.27 / 157.03
     - 41.12 / 61.21 / 35.27 / 157.03
     - 1.00
   * - ss leakage, AB = 00 / 01 / 10 / 11, pW
     - 42.00 / 135.92 / 119.35 / 949.99
     - 42.01 / 135.92 / 119.40 / 949.97
     - 1.00

The two cells hold the same devices, so they leak alike. Input A matches the
kit cell within 1 %, and input B, the slower one here, is 5 to 7 % slower
than the kit cell's B, which in the kit cell is the faster input. The test
holds each edge within 10 % and the leakage within 2 % of the kit cell's.
The area is 1.5 times the kit cell's, the most that the sign-off area goal
allows.

4 Liberty against a Second Simulation
=====================================

The same deck gives the input slew at the cell under test and its FO4 load,
four times the Liberty capacitance of the driven pin. The Liberty delay at
that slew and load, interpolated in the tt code-0 table, lies within 6 % of
the deck's delay, as the table below shows. It is printed by the same test,
which holds every arc to 10 %.

.. list-table:: Liberty over deck, tt_b0
   :header-rows: 1
   :widths: 30 35 35

   * - Arc
     - Rise
     - Fall
   * - A to Y
     - 0.953
     - 0.974
   * - B to Y
     - 0.943
     - 1.008
