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
     - 115.51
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
     - 150.17
     - 1.07 %
   * - 2
     - 113.15
     - 101.20
     - 107.17
     - 1.98 %
     - 155.94
     - 141.19
     - 148.57
     - 2.16 %
   * - 3
     - 111.95
     - 100.25
     - 106.10
     - 3.01 %
     - 154.11
     - 139.80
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
     - 140.46
     - 8.06 %

From one code to the next the mean delay falls by 0.97 to 1.08 % at tt
(1.20 V, 25 C) and by 1.06 to 1.15 % at ss (1.08 V, 125 C), and the rise
delay gains more from the bias than the fall delay. These are table figures at one point.
The specification's speed-up and step rows are judged on the bias bench, with
icvara_inv_1 driving four of its kind, which is not written yet.

.. figure:: icvara_inv_1_delay.svg
   :width: 90 %

   Mean of rise and fall delay of A to Y against bias code at tt and ss,
   written by ``python3 doc/cells/delay_plot.py`` from the Liberty files.

3 Comparison with sg13g2_inv_1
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
     - 159.60 / 143.98
     - 159.49 / 143.89
     -
   * - ss mean delay, ps
     - 151.79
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

4 Leakage and Pin Capacitance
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
     - 3.132
     - 303.45
     - 131.91
     - 475.00
     - 3.014
   * - 1
     - 64.86
     - 40.62
     - 89.10
     - 3.135
     - 336.75
     - 150.01
     - 523.49
     - 3.017
   * - 2
     - 73.31
     - 44.42
     - 102.19
     - 3.138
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
     - 3.023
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
     - 3.030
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

5 Characterisation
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
