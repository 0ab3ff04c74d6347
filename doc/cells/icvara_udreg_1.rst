.. ============================================================================
..  icvara_udreg_1.rst : one-hot up/down register bit datasheet
.. ============================================================================

======================================
icvara_udreg_1 Up/Down Register Bit
======================================

1 Design
========

icvara_udreg_1 is one bit of the loop's one-hot up/down register and of its
clock pulse generator. On the rising edge of CLK, Q takes PREV when UP is
high and DN low, NEXT when DN is high and UP low, and holds in both other
cases. RN low clears Q and SN low sets it at once, whatever CLK does. Its
PMOS bodies are on the n-well bias VBP and its NMOS bodies on the p-well bias
VBN.

The function is listed below, with ↑ for a rising edge of CLK, x for any
level, and p and n for the levels of PREV and NEXT.

.. list-table:: Function
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 15 15

   * - RN
     - SN
     - CLK
     - UP
     - DN
     - PREV
     - NEXT
     - Q
     - QN
   * - 1
     - 1
     - ↑
     - 1
     - 0
     - p
     - x
     - p
     - !p
   * - 1
     - 1
     - ↑
     - 0
     - 1
     - x
     - n
     - n
     - !n
   * - 1
     - 1
     - ↑
     - 0 or 1
     - equal to UP
     - x
     - x
     - Q held
     - QN held
   * - 1
     - 1
     - not ↑
     - x
     - x
     - x
     - x
     - Q held
     - QN held
   * - 0
     - 1
     - x
     - x
     - x
     - x
     - x
     - 0
     - 1
   * - 1
     - 0
     - x
     - x
     - x
     - x
     - x
     - 1
     - 0
   * - 0
     - 0
     - x
     - x
     - x
     - x
     - x
     - 1
     - 0

With RN and SN both low, SN wins at the outputs (Q high, QN low) while the
master latch is held cleared. The state that follows a release of both at
once is not defined, so a design releases them apart, and the logic vectors
of ``signoff run signoff/icvara.toml`` release RN before SN and SN before RN,
never together. Q and QN are always complementary.

2 Circuit
=========

The schematic holds 50 MOSFETs in five groups, listed below. Every NMOS body
is on VBN and every PMOS body on VBP. Internal devices are 0.42 um NMOS and
0.63 um PMOS (0.42 um in the two feedback NAND gates and the feedback
transmission gates), and the output inverters carry the library's X1 sizes
of 0.74 and 1.12 um. Every gate length is 0.13 um.

.. list-table:: Device groups
   :header-rows: 1
   :widths: 22 10 68

   * - Group
     - MOSFETs
     - Function
   * - Clock
     - 4
     - two inverters, cn and cp, so that the latches see both clock phases
       with CLK's own edge rate kept off the storage nodes
   * - Selection
     - 18
     - inverters of UP and DN; pick = UP ? PREV : NEXT and move = UP xor DN
       by transmission gates; din = move ? pick : s, where s is the stored
       state, so both UP and DN high or low hold
   * - Master latch
     - 10
     - transparent while CLK is low; mb = !(m RN) forward, !(mb SN) back
       through a transmission gate while CLK is high
   * - Slave latch
     - 10
     - transparent while CLK is high; s = !(sb SN) forward, !(s RN) back
       through a transmission gate while CLK is low
   * - Outputs
     - 4
     - QN = !s, then Q = !QN, so that Q and QN stay complementary

Clear and set act on both latches, so either works at any level of CLK. Note
that RN clears the master through its forward gate and the slave through its
feedback gate, and SN sets them the other way round, which is what lets SN
win while both are low.

The pins are listed below. Their layers and places come with the layout.

.. list-table:: Pins
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q changes on its rising edge
   * - UP, DN
     - input
     - move select, PREV with UP alone and NEXT with DN alone
   * - PREV, NEXT
     - input
     - the levels taken on a move up and on a move down
   * - RN, SN
     - input
     - clear and set, active low, asynchronous
   * - Q, QN
     - output
     - stored state and its complement
   * - VDD, VSS
     - supply
     - core supply and ground
   * - VBP, VBN
     - bias
     - n-well bias (PMOS bodies) and p-well bias (NMOS bodies)

3 Schematic Checks
==================

The layout is not drawn yet, so the cell has been simulated on its
schematic only, with VBP at VDD and VBN at 0 (code 0). The checks below are
those of ``python3 -m pytest tests/test_udreg_schematic.py``.

.. list-table:: Schematic checks, tt (1.20 V, 25 C) and ss (1.08 V, 125 C)
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - 36-step vector walk (tests/cases/udreg_vectors.txt), 2 ns a step,
       against the Verilog model in Icarus
     - Q and QN within 10 % of the expected rail at every step, both corners
   * - The same walk with the slave's feedback drains cut from sb
     - fails first at step 14 (set with CLK low, then SN released), both
       corners
   * - Two bits as a Johnson counter, clocked at 1.7 GHz (tt) and 1.06 GHz
       (ss)
     - divides by 4.000 at both corners

The counter's clocks lie about 9 % above the fastest ring of the bias ring
block at code 7 (1.56 GHz at tt and 0.96 GHz at ss), where two bits of this
cell are to divide the ring output by four.

4 Layout and Timing
===================

The layout, its area against the goal of 1.7 times sg13g2_dfrbp_1
(52.6176 um2), the Liberty of the sixteen corners and the Verilog model's
specify block are not built yet. Each stands in signoff/pending.
