.. ============================================================================
..  vbb_generator.rst : Vbb generator cells, datasheet
.. ============================================================================

====================================================================
Vbb Generator: icvara_vbbhead_1, icvara_vbbslice_1, icvara_vbbspan_1
====================================================================

1 Design
========

Each island has a Vbb generator of its own. A ladder of 33 equal rppd
segments runs from VDD to VSS, and code k connects P tap k to the island's
n-well bias VBP and N tap k to its p-well bias VBN, so VBP sits at
VDD (1 - k/33) and VBN at VDD k/33. Exactly one SEL must be high from
power-up on. With none high, VBP and VBN are not driven, and they float to a
forward bias well past that of code 7. Every segment is the same unit, 0.63 by
0.585 um of unsalicided p+ poly (348 ohm at tt and 25 C), so the division
holds over process and temperature. Each segment is a column across the VDD
rail with one end pad in each half, and its body lies in a slot of the
nBuLay, because the kit's LVS deck takes no poly resistor over drawn nBuLay.

A generator is one icvara_vbbhead_1 (code 0), seven icvara_vbbslice_1 (codes
1 to 7) and one icvara_vbbspan_1, which holds the 17 middle segments. Slice
k carries the P segment from P tap k (PT) to P tap k+1 (PB) and the N
segment from N tap k+1 (NT) to N tap k (NB). With SEL high, a PMOS of eight
fingers (8.96 um) connects PT to the cell's VBP rails and an NMOS of six
fingers (4.44 um) connects NB to its VBN rails. SEL drives the NMOS gates and
a select inverter drives the PMOS gates. The head starts its P segment at the
VDD rail and ends its N segment at the VSS rail inside the cell, because the
router does not reach a signal pin on a supply net. Every MOSFET of the three
cells is biased like the logic cells, PMOS bodies on VBP and NMOS bodies on
VBN. The ladder ends are signal pins, chained by the router as below.

.. list-table:: Ladder chain of one island
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - From
     - To
   * - P tap 1
     - head PB
     - slice 1 PT
   * - P tap k+1 (k = 1 to 6)
     - slice k PB
     - slice k+1 PT
   * - P tap 8
     - slice 7 PB
     - span T
   * - N tap 8
     - span B
     - slice 7 NT
   * - N tap k (k = 2 to 7)
     - slice k NB
     - slice k-1 NT
   * - N tap 1
     - slice 1 NB
     - head NT

The cells' signal pins are listed below with their Metal1 shapes from the
LEF. VDD, VSS, VBP and VBN are the template's rails.

.. list-table:: Pins
   :header-rows: 1
   :widths: 22 10 12 56

   * - Cell
     - Pin
     - Direction
     - Metal1, x by y in um
   * - head, slice
     - SEL
     - input
     - 0.30 to 0.66 by 1.64 to 1.90
   * - head, slice
     - PB
     - inout
     - 4.08 to 4.67 by 3.08 to 3.34
   * - head, slice
     - NT
     - inout
     - 5.10 to 5.78 by 4.225 to 4.485
   * - slice
     - PT
     - inout
     - 1.39 to 3.59 by 5.115 to 5.375
   * - slice
     - NB
     - inout
     - 5.10 to 5.78 by 1.61 to 3.34
   * - span
     - T
     - inout
     - 1.475 to 2.065 by 3.08 to 3.34
   * - span
     - B
     - inout
     - 20.525 to 21.115 by 4.225 to 4.485

The head and the slice are 15 sites (7.20 by 7.56 um, 54.432 um2) and the
span is 47 sites (22.56 by 7.56 um, 170.554 um2), so a generator takes 8 head
and slice cells and one span, 606.0 um2. Each resistor body stands 1.0 um or
more from its cell's sides, where a neighbour's nBuLay reaches, and the span
carries the ties of a tap after its tenth segment, so that no run of an
island row goes more than 28 sites without one. Their Liberty groups carry
the pins and their capacitance and dont_use, and no arcs.

2 Tap Voltages
==============

The tap voltages below come from the vbbslice bench on the extracted cells,
which chains one generator, selects each code in turn and draws 1 uA from
each bias net, with the kit's isolbox on the two nets (``signoff sim
signoff/icvara.toml vbbslice --corner tt_b0`` and ``--corner ss_b0``). The
specification's limit on the difference from k VDD/33 is 8 mV.

.. list-table:: VBP and VBN against code, mV
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - Code
     - VBP, tt 1.20 V
     - VBN, tt 1.20 V
     - VBP, ss 1.08 V
     - VBN, ss 1.08 V
   * - 0
     - 1199.79
     - -0.16
     - 1079.68
     - -0.25
   * - 1
     - 1163.07
     - 35.85
     - 1046.58
     - 32.10
   * - 2
     - 1126.34
     - 71.85
     - 1013.47
     - 64.44
   * - 3
     - 1089.62
     - 107.86
     - 980.36
     - 96.78
   * - 4
     - 1052.90
     - 143.86
     - 947.25
     - 129.12
   * - 5
     - 1016.17
     - 179.86
     - 914.14
     - 161.45
   * - 6
     - 979.45
     - 215.86
     - 881.02
     - 193.78
   * - 7
     - 942.72
     - 251.86
     - 847.91
     - 226.11

The worst difference from the ideal level is 2.74 mV at tt and 3.00 mV at
ss, both at code 7, where the tap lies farthest from either end of the
ladder and the load current sees the largest source resistance.

3 Pass Devices and Static Current
=================================

The on-resistance of a pass device is the change of its tap-to-bias drop
over the change of its own current between loads of 1 and 3 uA, at its own
tap voltage, from the same runs. It rises with the code, as the gate drive
falls, and the specification's limit is 600 ohm.

.. list-table:: On-resistance, ohm
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Code
     - PMOS, tt
     - NMOS, tt
     - PMOS, ss
     - NMOS, ss
   * - 0
     - 214.3
     - 161.1
     - 313.0
     - 248.8
   * - 3
     - 243.1
     - 187.5
     - 363.4
     - 297.9
   * - 7
     - 307.0
     - 247.7
     - 479.4
     - 411.1

The ladder draws 105.4 uA from VDD at tt and 90.3 uA at ss, each with the
two 1 uA loads and the isolbox (vbbslice.supply_ua), against 104.4 and
89.2 uA for VDD over 33 segments by hand (tests/test_vbbslice_figures.py). At code 7 and 125 C the head and the six off slices
pass 101.8 nA on their bias pins at tt (``--at temp=125``) and 19.0 nA at
ss. That current is the off pass devices' junction and channel leakage,
about a tenth of the bench's load at tt. It flows into VBP from the higher
P taps and out of VBN to the lower N taps.

4 Settling on an Island
=======================

The bias ring block (icvara Bias Ring Block, section 5.2) carries one
generator on its island, whose nBuLay box is 62.00 by 17.12 um, with the
kit's isolbox between the bias nets. Its ring bench steps the one-hot code
and measures the generated bias, averaged over whole ring periods. The
figures below are from ``signoff sim signoff/icvara.toml ring --corner
tt_b0`` and ``--corner ss_b0`` on the extracted block.

.. list-table:: Generator on the bias ring block's island
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt_b0
     - ss_b0
     - Unit
   * - worst difference of VBP or VBN from its ideal level, codes 0 to 7,
       averaged from 7 ns after each code step (ring.bias_error_mv, limit 8)
     - 1.78
     - 2.18
     - mV
   * - code 3 to 4, time to a quarter step of the final averages
       (ring.settle_ns)
     - 2.95
     - 3.55
     - ns
