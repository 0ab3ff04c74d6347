.. ============================================================================
..  icvara_inv_1.rst : biased inverter datasheet
.. ============================================================================

=========================
icvara_inv_1 Inverter
=========================

1 Design
========

icvara_inv_1 is the library's X1 inverter, Y = !A, with its PMOS body on the
n-well bias VBP and its NMOS body on the p-well bias VBN. The bias generator
sets both from a 3-bit code k as VBP = VDD (1 - k/33) and VBN = VDD k/33, so
the forward body bias and the speed grow with the code. At code 0 the bodies
sit at the rails, as in a kit cell.

The cell's pins are listed below, with their layers and places from the LEF.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 14 34 40

   * - Pin
     - Direction
     - Function
     - Layer, y in um
   * - A
     - input
     - data input
     - Metal1, 1.64 to 1.90
   * - Y
     - output
     - inverted data output
     - Metal1, 0.47 to 3.225
   * - VDD
     - supply
     - core supply
     - Metal1 rail, 3.56 to 4.00
   * - VSS
     - supply
     - ground
     - Metal1 rails, -0.22 to 0.22 and 7.34 to 7.78
   * - VBP
     - bias
     - n-well bias, PMOS body
     - Metal2 rails, 2.84 to 3.04 and 4.52 to 4.72
   * - VBN
     - bias
     - p-well bias, NMOS body
     - Metal2 rails, 1.16 to 1.36 and 6.20 to 6.40

The cell is 1.44 by 7.56 um, three icvara_dh sites of the double-height
template (icvara Cell Template, section 1), with SYMMETRY X Y and an area of 10.886 um2. Both devices sit in
the lower of the two rows. The schematic holds the two devices below.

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
     - Y, A, VSS, VBN
     - 0.74
     - 0.13
   * - MP0
     - sg13_lv_pmos
     - Y, A, VDD, VBP
     - 1.12
     - 0.13

2 Delay against Bias Code
=========================

The delays are the Liberty values of the arc A to Y at the tables' second
point on both indexes, 0.0966 ns input slew (20 to 80 %) and 0.0234 pF load,
the point that the Verilog model's specify delays also take. Speed-up is the
code-0 mean delay over the mean delay at the code, less one. The values below
are printed by ``python3 doc/cells/delay_plot.py``, which reads the sixteen
Liberty files of the library.

.. list-table:: Delay of A to Y, ps
   :header-rows: 1
   :widths: 8 11 11 11 12 11 11 11 12

   * - Code
     - tt rise
     - tt fall
     - tt mean
     - tt speed-up
     - ss rise
     - ss fall
     - ss mean
     - ss speed-up
   * - 0
     - 115.52
     - 103.07
     - 109.29
     - 0.00 %
     - 159.59
     - 143.97
     - 151.78
     - 0.00 %
   * - 1
     - 114.33
     - 102.13
     - 108.23
     - 0.98 %
     - 157.77
     - 142.58
     - 150.18
     - 1.07 %
   * - 2
     - 113.15
     - 101.20
     - 107.17
     - 1.98 %
     - 155.95
     - 141.20
     - 148.57
     - 2.16 %
   * - 3
     - 111.95
     - 100.25
     - 106.10
     - 3.00 %
     - 154.11
     - 139.81
     - 146.96
     - 3.28 %
   * - 4
     - 110.74
     - 99.30
     - 105.02
     - 4.07 %
     - 152.28
     - 138.41
     - 145.34
     - 4.43 %
   * - 5
     - 109.53
     - 98.34
     - 103.94
     - 5.15 %
     - 150.43
     - 137.01
     - 143.72
     - 5.61 %
   * - 6
     - 108.31
     - 97.38
     - 102.85
     - 6.27 %
     - 148.59
     - 135.61
     - 142.10
     - 6.81 %
   * - 7
     - 107.07
     - 96.41
     - 101.74
     - 7.42 %
     - 146.73
     - 134.20
     - 140.47
     - 8.06 %

From one code to the next the mean delay falls by 0.97 to 1.08 % at tt
(1.20 V, 25 C) and by 1.06 to 1.15 % at ss (1.08 V, 125 C), and the rise
delay gains more from the bias than the fall delay. These are table figures
at one point, with a fixed input ramp. The specification's speed-up and step
rows are judged on the FO4 bench of section 3.

.. figure:: icvara_inv_1_delay.svg
   :width: 90 %

   Mean of rise and fall delay of A to Y against bias code at tt and ss,
   written by ``python3 doc/cells/delay_plot.py`` from the Liberty files.

3 FO4 Delay against Bias Code
=============================

The bias bench (benches/bias.sp) runs icvara_inv_1 on its extracted netlist,
driving four of its kind. Its input comes from a fifth icvara_inv_1 that
carries four loads itself and is driven by a 40 ps ramp, so the input edge
of the cell also speeds up with the code, as in a chain of library cells.
Every cell of the bench sits on the same VBP and VBN, and the kit's isolbox
carries the p-well and nBuLay of the nine cells. The bench sets each code in
turn and measures the delays at 50 % of VDD. The speed-up is the code-0 mean
delay over the code-7 mean delay, less one, and a step is the share by which
the mean delay falls from one code to the next.

The delays below are printed by ``signoff sim signoff/icvara.toml bias
--corner tt_b0`` and ``--corner ss_b0`` (25 C at tt, 125 C at ss).

.. list-table:: FO4 delay of icvara_inv_1, ps
   :header-rows: 1
   :widths: 8 11 11 11 11 11 11 11 11

   * - Code
     - tt rise
     - tt fall
     - tt mean
     - tt step
     - ss rise
     - ss fall
     - ss mean
     - ss step
   * - 0
     - 61.37
     - 68.55
     - 64.96
     - -
     - 97.32
     - 107.60
     - 102.46
     - -
   * - 1
     - 60.52
     - 67.58
     - 64.05
     - 1.40 %
     - 95.93
     - 106.07
     - 101.00
     - 1.42 %
   * - 2
     - 59.68
     - 66.61
     - 63.14
     - 1.42 %
     - 94.54
     - 104.56
     - 99.55
     - 1.44 %
   * - 3
     - 58.84
     - 65.63
     - 62.24
     - 1.44 %
     - 93.15
     - 103.05
     - 98.10
     - 1.46 %
   * - 4
     - 57.99
     - 64.66
     - 61.33
     - 1.46 %
     - 91.76
     - 101.53
     - 96.65
     - 1.48 %
   * - 5
     - 57.15
     - 63.69
     - 60.42
     - 1.48 %
     - 90.38
     - 100.03
     - 95.20
     - 1.49 %
   * - 6
     - 56.30
     - 62.72
     - 59.51
     - 1.50 %
     - 88.99
     - 98.53
     - 93.76
     - 1.51 %
   * - 7
     - 55.45
     - 61.75
     - 58.60
     - 1.53 %
     - 87.61
     - 97.03
     - 92.32
     - 1.53 %

The specification asks for a speed-up of at least 7 % and a step of at least
0.5 % at both corners. The bench gives the figures below.

.. list-table:: Bias rows
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_b0
     - ss_b0
     - Limit
   * - bias.speedup_pct, %
     - 10.85
     - 10.98
     - 7 or more
   * - bias.least_step_pct, %
     - 1.40
     - 1.42
     - 0.5 or more

The FO4 speed-up is larger than that of the table point in section 2,
because there the input ramp is the same at every code.

A ring of eleven icvara_inv_1, each loaded to fan-out four
(benches/bias_ring.sp), gives a second figure. Its f7 / f0 - 1 is 11.06 %
at tt_b0 and 11.19 % at ss_b0, so the bench's speed-up is 0.981 of the
ring's at both corners. Its stage delay at code 0, 1 / (2 N f0), is 67.15 ps
at tt and 105.90 ps at ss, 3.4 % above the bench's mean, because the bench's
shaping stage is driven by a 40 ps ramp and passes a sharper edge than a
true FO4 stage. These figures come from ``python3 -m pytest -s
tests/test_bias_figures.py``, which holds the speed-ups to 6 % and the
delays to 10 % of each other.

4 Well Junction Current
=======================

Forward bias drives a current through the source and drain junctions of both
devices into the wells, and the bias generator must supply it. The junction
bench (benches/junction.sp) holds the input of one icvara_inv_1 at 0 V and at
VDD and reads the current into the VBP source and out of the VBN source at
the operating point of each code. The kit's isolbox adds the cell's share of
the p-well to nBuLay and nBuLay to substrate junctions, 1.44 by 3.06 um of
p-well with its two 1.44 um edges against the NWell band and 10.886 um2 of
nBuLay. The figure of each code is the larger input state's sum of the two
well currents, each taken by its size, over the summed drawn width of both
MOSFETs, 1.86 um. At low codes the reverse current of the drain junctions
and the isolbox outweighs the forward current, so the figure first falls
with the code.

The currents below, in nA per um of drawn width at 125 C, are printed by
``signoff sim signoff/icvara.toml junction --corner tt_b7 --at temp=125``,
the same with ``--at vdd=1.32``, and with ``--corner ss_b7``. The bench sets
every code itself, so the corner's own code does not enter.

.. list-table:: Junction current of icvara_inv_1 at 125 C, nA/um
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - Code
     - Forward bias at 1.20 V, mV
     - tt, 1.20 V
     - tt, 1.32 V
     - ss, 1.08 V
   * - 0
     - 0.0
     - 0.087
     - 0.097
     - 0.074
   * - 1
     - 36.4
     - 0.080
     - 0.089
     - 0.068
   * - 2
     - 72.7
     - 0.071
     - 0.078
     - 0.061
   * - 3
     - 109.1
     - 0.057
     - 0.060
     - 0.050
   * - 4
     - 145.5
     - 0.074
     - 0.095
     - 0.053
   * - 5
     - 181.8
     - 0.137
     - 0.186
     - 0.094
   * - 6
     - 218.2
     - 0.254
     - 0.365
     - 0.163
   * - 7
     - 254.5
     - 0.467
     - 0.715
     - 0.284

The specification's limit is 1 nA/um at code 7, 125 C and the highest
supply of the corner set. Every code stays within it at 1.20 V and at
1.32 V, so code 7 is the highest code within the limit at both supplies. At
tt and 1.32 V code 7 draws 0.71 nA/um, and the current grows by a factor of
about 2.0 from code 6 to code 7, so at that ratio one more code of the same
step would pass the limit there. The ff corner at 1.32 V belongs to the sweep
over process corners and has not been run.

Most of the n-well current is the Shockley-Read-Hall current of the PMOS
junctions along the gate edge, which the kit's junction model makes larger
than the ideal diode current. A hand calculation with the model's ideal and
SRH junction terms, from the model card and the extracted junction areas,
lies within 5.5 % of the bench for both wells at codes 4 and 7 with the
input low (``python3 -m pytest -s tests/test_bias_figures.py``, band 15 %).
At code 7 the n-well current is 0.833 nA in the bench and 0.840 nA by hand,
of which the ideal term is 0.032 nA. The figures include the current of
ngspice's default gmin (1e-12 S) across each isolbox diode, about -8 pA on
the n-well and -4 to -5 pA on the p-well. It decides the sign of the small
p-well current at code 4 and below, and changes the code-7 figure by less
than 1.5 %.

5 Comparison with sg13g2_inv_1
==============================

icvara_inv_1 at code 0 is compared with the kit's sg13g2_inv_1 in one bench,
benches/kit_compare.sp. Both cells' netlists are extracted by ``signoff
extract signoff/icvara.toml icvara_inv_1 sg13g2_inv_1``. One straight ramp
(0.0966 ns from 20 to 80 %, 0.161 ns in all) drives both inputs, each output
carries 0.0234 pF, and delays are taken at 50 % of VDD. icvara_inv_1 gets
VBP = VDD and VBN = 0, and the kit cell's bodies are tied inside the cell to
VDD and VSS. Each cell has supply sources of its own and a zero-volt source
between the driver and its input, and its leakage is the sum of V times I
over these sources at the operating point of each input state. The kit's
Liberty is not set beside icvara's, because at this table point it lies 8 to
14 % above the same bench's delays of sg13g2_inv_1.

The figures below come from ``python3 -m pytest tests/test_kit_compare.py
-s``, which runs the bench at tt_b0 and ss_b0. The kit cell's area is the
figure of its Liberty.

.. list-table:: icvara_inv_1 at code 0 against sg13g2_inv_1
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - icvara_inv_1
     - sg13g2_inv_1
     - Ratio
   * - Area, um2
     - 10.886
     - 5.4432
     - 2.00
   * - tt rise / fall delay, ps
     - 115.52 / 103.08
     - 115.45 / 103.02
     -
   * - tt mean delay, ps
     - 109.30
     - 109.24
     - 1.0006
   * - ss rise / fall delay, ps
     - 159.61 / 143.98
     - 159.49 / 143.89
     -
   * - ss mean delay, ps
     - 151.80
     - 151.69
     - 1.0007
   * - tt leakage, A = 0 / A = 1, pW
     - 37.48 / 78.51
     - 37.48 / 78.51
     - 1.00
   * - ss leakage, A = 0 / A = 1, pW
     - 131.91 / 475.00
     - 131.91 / 475.00
     - 1.00

The two cells carry the same devices with the same drain and source areas,
so the leakage is equal and the delays differ only by the wiring capacitance
of the extracted layouts. The icvara Architecture allows the code-0 delay to
lie within 10 % of the kit cell's, and tests/test_kit_compare.py holds
icvara_inv_1 to that at tt and ss, for the mean and for each edge. The same
test holds its leakage within 1 % of the kit cell's in both input states at
both corners. The area is twice the kit cell's, which is the most that the
sign-off area goal allows.

6 Leakage and Pin Capacitance
=============================

The leakage and the capacitance of A are the Liberty values. The leakage of
a state counts every source, the input driver included, so the gate current
drawn in state A adds to the supplies' share. The table below is printed by
``python3 doc/cells/delay_plot.py`` with the delay table.

.. list-table:: Leakage in pW and capacitance of A in fF
   :header-rows: 1
   :widths: 8 11 11 11 12 11 11 11 12

   * - Code
     - tt mean
     - tt !A
     - tt A
     - tt C(A)
     - ss mean
     - ss !A
     - ss A
     - ss C(A)
   * - 0
     - 58.00
     - 37.48
     - 78.51
     - 3.133
     - 303.45
     - 131.91
     - 475.00
     - 3.014
   * - 1
     - 64.86
     - 40.62
     - 89.10
     - 3.136
     - 336.75
     - 150.01
     - 523.49
     - 3.017
   * - 2
     - 73.31
     - 44.42
     - 102.19
     - 3.139
     - 378.23
     - 172.70
     - 583.76
     - 3.020
   * - 3
     - 83.77
     - 49.06
     - 118.47
     - 3.142
     - 430.47
     - 201.84
     - 659.10
     - 3.024
   * - 4
     - 96.85
     - 54.78
     - 138.92
     - 3.145
     - 497.32
     - 240.57
     - 754.08
     - 3.027
   * - 5
     - 113.35
     - 61.88
     - 164.82
     - 3.148
     - 584.82
     - 294.15
     - 875.48
     - 3.031
   * - 6
     - 134.39
     - 70.83
     - 197.96
     - 3.152
     - 702.76
     - 371.79
     - 1033.74
     - 3.034
   * - 7
     - 161.53
     - 82.22
     - 240.83
     - 3.155
     - 867.92
     - 489.88
     - 1245.95
     - 3.038

The mean leakage (cell_leakage_power) rises by a factor of 2.79 at tt and
2.86 at ss from code 0 to code 7, against a mean delay 7.42 % and 8.06 %
faster. The rise and fall capacitances of A differ by less than 0.001 fF,
and the table gives their mean.

7 Characterisation
==================

The Liberty files are written by ``make lib``, which extracts the cell with
``signoff extract`` and runs ``python -m icvara.characterise`` on that
netlist with the kit's ngspice models, one file a corner and code. The tables
use the kit's 7 by 7 grid (0.0186 to 2.5074 ns slew, 0.001 to 0.3 pF load).
The input is a straight ramp whose 20 to 80 % time is the table's slew.
Delays are taken at 50 % and slews from 20 to 80 % of VDD. The 49 points of
an arc run in one ngspice process, and the leakage states in a second one.
The input capacitance is the charge that the driver delivers over the swing
at the table point of section 2. The energy of an output rise is what the
supplies deliver less leakage and the load's C V^2, and that of an output
fall is what they deliver less leakage. fall_power is therefore small and
negative at most points (-0.458 fJ at the table point at tt code 0), and
signoff's arcs check compares the sum of the two.

signoff judges the Liberty with three checks. logic runs every input vector
at a typical and a slow corner against the Liberty function and the Verilog
model. liberty reads the files in OpenSTA and Yosys and compares pins, area
and conditions with the other views. arcs simulates the extracted cell again
and compares delays, slews, pin capacitance, energy and leakage with the
tables. ``signoff run signoff/icvara.toml --only liberty,arcs`` reported the
following on this machine.

.. code-block:: text

   PASS  liberty      145 of 145 items passed, 2 s
   PASS  arcs         144 of 144 items passed, 9 s
