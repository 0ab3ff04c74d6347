.. ============================================================================
..  design_review.rst : review findings, their fixes and their tests
.. ============================================================================

=============================
icvara Design Review Findings
=============================

1 Findings
==========

The design review of the architecture reported eleven findings, DR-1 to DR-11,
against the loop, the well bias, the cell template and the budgets. A later
review of the release-1 block change reported DR-12 to DR-16, and a review of
the release-2 cell and characterisation change reported DR-17 to DR-22. Each
came with a failing case, and the architecture carries a fix for each.

The library holds the cell template, icvara_inv_1, icvara_inv_2,
icvara_nand2_1, icvara_tap_1, icvara_endcap_1, icvara_fill_1, the ring cells
icvara_wellcap_1 and icvara_corner_1, the Vbb generator cells
icvara_vbbhead_1, icvara_vbbslice_1 and icvara_vbbspan_1, the island test
array icvara_island_array of the well study, and the bias ring block
icvara_biasring with its NAND2 enable, X2 driver and its own Vbb generator,
placed and routed by OpenROAD. ``signoff run signoff/icvara.toml`` passes
drc, lvs, pex, lef, original, routed, rebuilt, lock, goals and faults on
them, logic on every cell but the block, and the rows ring_speedup,
ring_monotonic, ring_bias_error, vbbslice_ron and vbbslice_tap_error. The
block's logic item is its stated ring bench, which stays open until the
release-2 divider gives its row ring_divide a value. signoff's abutment check
fails on junctions that place ring cells beside other cells, which an island
never does, and stands in signoff/pending with a 'tool:' reason. The logic
cells have Liberty at all sixteen corners from the project's characteriser,
and liberty and arcs pass on them; the Vbb cells have Liberty groups of their
pins. The bias and junction benches meet the rows bias_speedup,
bias_monotonic and junction_limit at their corners. Eight findings (DR-7,
DR-8, DR-9, DR-11, DR-12, DR-13, DR-14 and DR-16) are covered by runs today,
and DR-1, DR-5 and DR-10 in part. The others concern parts that are not
built yet, and their rows name the release that builds the part and the test
planned for it.

The releases build the following parts.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Release
     - Parts
   * - 1
     - Biased inverters, NAND2, tap, ring cells, island fill, Vbb generator,
       well study, characterisation, bias and junction benches, bias ring
       block
   * - 2
     - NOR2, delay line slice, comparator, register, fill, closed-loop block
       and lock benches
   * - 3
     - Monitor ring, finer ladder

The findings, their fixes and the test or run for each are listed below. The
severity is the one the design review gives.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 7 24 8 24 17 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Status
     - Test or run
   * - DR-1
     - Code step at tt and 27 C with the whole block in one island. Each bias
       net carries about 2.6 pF of p-well to nBuLay junction, so 3.7 kohm
       gives 9.6 ns against 8 to 12 ns to the next launch and sample.
     - high
     - The delay line gets a feedback island with its own slices, and the main
       island a second set on the same taps. Segments are 350 ohm and switches
       600 ohm, so 1.5 pF settles to a quarter step in 5.3 ns.
     - Vbb generator built (release 1): segments of 348 ohm at tt and pass
       devices of 307 ohm at tt and 479 ohm at ss at code 7. On the bias ring
       block's island, one code step settles to a quarter step in 2.95 ns at
       tt and 3.55 ns at ss (ring.settle_ns). Feedback island and loop block
       in release 2.
     - vbbslice bench (vbbslice.ron_ohm), ring bench (ring.settle_ns); then
       the loop bench with the isolbox capacitance added, and the measured
       bias net capacitance of the release-2 islands.
   * - DR-2
     - The release-2 count. The line has 264 MOSFETs and twelve
       register-style bits add 40 to 50 each, about 850 to 950 against 700.
       An ss run of 300 ns takes 9 to 10 minutes against 8.
     - high
     - Clock generator of two bits and three gates, runs of 200 ns from reset
       at both corners, and budgets of 1000 MOSFETs counted from the CDL and
       10 minutes a run on the CI machine.
     - Not built yet (block, release 2). DR-20 raised the MOSFET budget to
       1150.
     - MOSFET count of the block CDL in the project's tests, and the run time
       printed by each lock run.
   * - DR-3
     - The exchanged UP and DN fault re-runs the whole lock row, twelve runs
       of about 8 minutes. The 16-corner delay tables alone take about 42
       core-minutes.
     - high
     - CI runs tt at -40 and 125 C and ss at 125 C, and the fault a one-point
       row at tt and 27 C, five lock runs in all. Each characterisation table
       runs in one ngspice process.
     - Characterisation built, lock benches in release 2. Each table is one
       ngspice process of 49 points on one thread. The three logic cells take
       about 2500 ngspice seconds over the sixteen corners (icvara_inv_1 428,
       icvara_inv_2 680, icvara_nand2_1 1392), and ``make lib`` took 1265 s
       on two workers in a CI run on a clean clone pinned to two cores
       (taskset -c 0,1).
     - Timing of each stage in the CI log, measured at every release.
   * - DR-4
     - ss at -40 C. A window of one slice (3.0 to 3.1 %) is narrower than two
       code steps (3.2 to 3.4 %).
     - medium
     - A moves to the middle tap of slice N-1, a window of six stages (about
       4.5 %). The window must exceed one step plus the unsettled share of a
       step, and the zero-bias drift over temperature must exceed one step.
     - Not built yet (delay line, comparator and lock benches, release 2).
     - Lock bench, which must show the code held for the last three updates of
       each run, and the Icarus loop test with the measured step and lag.
   * - DR-5
     - A step of VDD/30 puts code 7 at 0.308 V at 1.32 V, at or over the
       specification's limit of 1 nA/um at 125 C. The earlier figure counted
       n-well current over PMOS width only.
     - medium
     - The figure is the sum of both well currents over the summed drawn
       width, at 125 C and the highest supply of the corner set. The step is
       VDD/33.
     - The step of VDD/33 is in the corner bias of signoff/icvara.toml. The
       junction bench gives 0.467 nA/um for icvara_inv_1 at code 7, tt,
       1.20 V and 125 C, and 0.715 nA/um at 1.32 V (``signoff sim
       signoff/icvara.toml junction --corner tt_b7 --at temp=125``, and with
       ``--at vdd=1.32``). The ff run at 1.32 V waits for make sweep.
     - Junction bench (spec row junction_limit) at tt and 1.20 V in CI, and at
       ff and 1.32 V in make sweep.
   * - DR-6
     - At ff the zero-bias drift (9.9 %) exceeds the whole bias range, so code
       7 at 125 C (17.32 ps) is still slower than code 0 at -40 C (17.25 ps).
       The n-well-only fallback at tt leaves a band of 0.16 %, below one step.
     - high
     - Code 0 must be too slow only at 27 and 125 C. Each corner's fext is set
       from the extracted line with a band check, and ff is recorded as out of
       range. The fallback adds reverse n-well bias from a pin above VDD
       (VBIAS_HI). Case ff_lock_band in section 2 reopens the ff result.
     - Not built yet (line-only band check and register, release 2).
     - Line-only band check per corner, and register tests with UP held at
       code 7 and DN held at code 0.
   * - DR-7
     - The tap cell has no MOSFET and signoff treats ntap1 and ptap1 as wires.
       An ntap moved from the VBP rails to VDD still gives four port nets that
       match the schematic.
     - medium
     - icvara_tap_1 labels its NWell VBP and its p-wells VBN, so a moved tie
       shorts two ports.
     - Built.
     - [[fault]] tap_ntap_to_vdd in signoff/icvara.toml. In ``signoff run
       signoff/icvara.toml`` it fails lvs of icvara_tap_1 with the ports VDD
       and VBP shorted.
   * - DR-8
     - Yosys's Liberty reader ignores pg_pins and the kit's Verilog has no
       supply ports, so hierarchy -check rejects VSS on sg13g2_buf_1. signoff
       takes only SPICE or CDL schematics.
     - medium
     - Supply and bias connections are placed under USE_POWER_PINS, and a
       writer of the project's turns that view into the block CDL.
     - Built. block/icvara_biasring.v carries its supply and bias
       connections under USE_POWER_PINS, and icvara/blockcdl.py writes
       cells/icvara_biasring.cdl from it (committed, compared by [[rebuilt]]).
     - tests/test_blockcdl.py (garbled, missing, unknown cell, wrong pin, bus
       index past its range, unconnected pin), lvs and routed of
       icvara_biasring in ``signoff run signoff/icvara.toml``, and the kit
       LVS against the same CDL in ``make isolation-block``.
   * - DR-9
     - signoff abuts every CoreSite cell with kit cells, whose ties and N+
       come within 0.31 um of their edges and whose NWell runs 0.24 um past
       them. A wellcap on CoreSite breaks NBL.d, NBL.e, NBL.f and NW.b1 unless
       the ring is pulled back far enough to open it.
     - medium
     - The wellcap has a single-height site of its own (icvara_sh) and abuts
       only island cells. Corner cells close the corners, and the floorplan
       halo keeps the kit distances.
     - Built. icvara_wellcap_1 and icvara_corner_1 sit on icvara_sh, and the
       endcap carries the ring on the row ends. The wellcap leaves 2.78 um of
       its row outside the ring, so a kit row may abut it on its VDD edge.
       In icvara_biasring a kit row abuts each wellcap row on its VDD edge.
     - ``make isolation`` (the kit's DRC and KLayout LVS on
       icvara_island_array and icvara_biasring), and drc, lvs and routed of
       both in signoff.
   * - DR-10
     - The probe's closed-ring layout matched a one-device schematic, so the
       extracted netlist holds no junction between VBN and VBP. A loop bench
       would settle faster than silicon.
     - low
     - Every bench that simulates an island adds the kit's isolbox
       subcircuit, sized to its p-well area and perimeter.
     - Built for the ring and vbbslice benches, which add isolbox for the
       bias ring block's island nBuLay box (62.00 by 17.12 um), and for the
       bias and junction benches, which add each cell's share of p-well and
       nBuLay. Loop bench in release 2.
     - Ring bench (benches/ring.sp), vbbslice bench (benches/vbbslice.sp),
       bias and junction benches (benches/bias.sp, benches/junction.sp), then
       the loop bench.
   * - DR-11
     - A contacted gate needs about 0.98 um, more than two sites, so
       icvara_inv_1 is three sites and twice sg13g2_inv_1, against a budget of
       1.5.
     - low
     - Cells that use one half are budgeted at 2.0 times the kit, cells that
       use both halves at 1.3 times.
     - Built for icvara_inv_1. The two-half cells come with releases 1 and 2.
     - [[goal]] icvara_inv_1_area_ratio in ``signoff run
       signoff/icvara.toml``. Three sites of 10.886 um2 give 10.886 / 5.4432 =
       2.0 against 2.0.
   * - DR-12
     - Slice 0's P segment starts at tap 0 (VDD) and its N segment ends at
       VSS, both as signal pins. The detailed router does not route a signal
       pin on a supply net, so the ladder stays open, every tap floats and
       lvs of the block fails.
     - high
     - The code-0 slice icvara_vbbhead_1 ties both ladder ends to the rails
       inside the cell, and icvara_vbbslice_1 serves codes 1 to 7.
     - Built. icvara_vbbhead_1 starts its P segment at the VDD rail and ends
       its N segment at the VSS rail inside the cell. The router chains only
       signal pins, the block's lvs and routed pass with the ladder closed,
       and the kit LVS of make isolation-block matches the 33 segments.
     - lvs and routed of icvara_biasring in ``signoff run
       signoff/icvara.toml``, make isolation-block, and the ring bench, whose
       ring_bias_error is met (1.78 mV at tt_b0, 2.18 mV at ss_b0).
   * - DR-13
     - signoff runs its logic check on every listed cell, and the ring block's
       output toggles at 1.2 to 1.7 GHz with EN high, so it never settles and
       logic fails. The closed-loop block had lost its stand-in the same way.
     - medium
     - Each block's [[cell]] names its stated bench (the ring bench, the lock
       bench) with the reason that it has no logic to compare, and has no
       Liberty.
     - Built. The [[cell]] of icvara_biasring names the bench ring with that
       reason, and the block has no Liberty. The island array settles (ten
       separate inverters) and passes logic itself.
     - logic of icvara_biasring in ``signoff run signoff/icvara.toml``, which
       runs the ring bench. Its rows ring_speedup and ring_monotonic are met,
       and the item stays in signoff/pending until ring_bias_error has a
       value.
   * - DR-14
     - The lower VBP rail spans y = 2.84 to 3.04 and the VDD rail 3.56 to
       4.00. A Via1 between them needs its bottom above about 3.26 for M2.b
       to the VBP rail and below about 3.18 for M1.b to the VDD rail, so no
       signal crosses the VDD rail on Metal2, and icvara_inv_2 and
       icvara_nand2_1 would need a poly jumper column and four sites.
     - medium
     - The VBP rails move outward until a Via1 with its enclosures fits
       between each VBP rail and the VDD rail, a Metal2 jumper between the
       two VBP rails joins the halves, and the template check carries the
       rule.
     - Built. The VBP rails are at 2.78 and 4.78, the template check carries
       the jumper rule (0.68 um from each VBP rail to the VDD rail), and
       icvara_inv_2 joins its halves with a Metal2 jumper.
     - The template check's tests (jumper one grid step past the rule and at
       it), and drc and lvs of icvara_inv_2 in ``signoff run
       signoff/icvara.toml``.
   * - DR-15
     - 17.32 ps was code 7 under the old step of VDD/30. With VDD/33 code 7 at
       1.32 V is 0.28 V and the probe gives 17.46 ps, so the ff band starts at
       2200 ps and the 27 C rule caps it at 2252 ps.
     - low
     - The example uses these figures, and each end of the band is the worst
       case over the three temperatures.
     - Fixed in the architecture. The band check is not built yet (release
       2).
     - Line-only band check per corner in release 2.
   * - DR-16
     - sg13g2_inv_2 and sg13g2_nand2_1 are four sites, 7.26 um2. One device
       pair in each half of a three-site cell is 10.89 um2, 1.5 times the kit,
       against a budget of 1.3.
     - medium
     - icvara_inv_2 and icvara_nand2_1 are budgeted at 1.5 times,
       icvara_delay4_1 at 1.0 times four sg13g2_inv_1, and icvara_udreg_1 at
       1.3 times sg13g2_dfrbp_1.
     - Built for icvara_inv_2 and icvara_nand2_1, three sites each
       (10.886 um2, 1.50 times the kit). icvara_delay4_1 and icvara_udreg_1
       come with release 2, and DR-19 raised the budget of icvara_udreg_1 to
       1.7 times.
     - The area goals of each cell in signoff/icvara.toml.
   * - DR-17
     - A 2.2 ns transient of the extracted sg13g2_sdfbbp_1 (48 MOSFETs) takes
       about 1 s on one thread, and a setup or hold value needs about eight
       trials. With the kit's 7 by 7 delay and 4 by 4 constraint tables,
       icvara_udreg_1 needs about 1.5 hours of ngspice time a corner.
     - high
     - A counted budget for sequential characterisation, with reduced slew
       indexes, scalar constraints and a narrow bisection.
     - Not built yet (sequential characterisation, release 2). Listed as
       plan:char:sequential.
     - The characterisation time printed per cell and corner set.
   * - DR-18
     - The first sequential rules allow 2096 transients, and the 2.5074 ns
       clock slew point makes each of them 4.6 to 5.8 times a short one, about
       60 ngspice-minutes against 40.
     - high
     - CLK, RN and SN carry a max_transition of 0.6408 ns and their tables
       stop there. Bisection starts from a 16 ps bracket around the nearest
       measured code, constraints are measured at three codes, and the budget
       is 25 ngspice-minutes.
     - Not built yet (sequential characterisation, release 2). Listed as
       plan:char:sequential.
     - The characterisation time printed by ``make lib``, and the CI stage
       times on two cores.
   * - DR-19
     - A set and reset flip-flop with Q and QN takes about 38 MOSFETs and the
       three-way selection about 20 more. 58 devices need about 22 double
       sites or more (79.8 um2, 1.52 times sg13g2_dfrbp_1) before the cost of
       crossing the VDD rail, against a goal of 1.3 times.
     - high
     - The area goal of icvara_udreg_1 is 1.7 times sg13g2_dfrbp_1 (24 double
       sites) until the drawn cell sets the final figure.
     - The schematic holds 50 MOSFETs, 8 fewer than the finding counts,
       because the selection is made by transmission gates (18 devices).
       Its layout is not drawn yet. The column layer's router did not
       route it at 28 sites, so no area figure exists. The goal comes with
       the drawn cell.
     - [[goal]] area of icvara_udreg_1 in ``signoff run
       signoff/icvara.toml``.
   * - DR-20
     - 264 MOSFETs in the line, ten register bits of 58, a 40-device
       comparator, 24 in gates, 64 in two Vbb generators, 26 in the ring and
       8 in kit cells make about 1010, and 1080 to 1120 with the allowances,
       against a budget of 1000.
     - medium
     - The budget is 1150, which the probe's run time scales to 7 to 8
       minutes at ss, under the 10-minute limit.
     - Not built yet (closed-loop block, release 2). Listed as
       plan:check:mosfet_count with the budget of 1150.
     - MOSFET count of the block CDL in the project's tests, and the run time
       printed by each lock run.
   * - DR-21
     - On two cores the release-2 ngspice work alone (combinational and
       sequential Liberty, lock runs, benches) comes to 62 to 79 minutes
       before the builds and signoff's own checks.
     - medium
     - Each CI stage has a two-core share (combinational Liberty 15 minutes,
       sequential Liberty 13, lock runs 15, the rest 17), the exchanged UP
       and DN run is 60 ns, and the characteriser must reach the same tables
       at half of its ngspice time a point. A stage over its share gets a
       repair issue.
     - Stage times are printed by ``.ci/run``. On a clean clone pinned to two
       cores (taskset -c 0,1) CI took 2784 s with the Vbb generator and its
       block: make lib 1206 s, over its 15-minute share, pytest 590 s, the
       isolation check 99 s and signoff 847 s, of which the ring bench takes
       about 280 s a corner. The characteriser's throughput is listed as
       plan:char:throughput.
     - The stage times of ``.ci/run`` pinned to two cores (taskset -c 0,1),
       measured at each release.
   * - DR-22
     - The setup time of sdfbbp_1's D pin at tt with the wells biased was
       106.1, 102.0 and 96.5 ps (rising D) at codes 0, 3 and 7, so code 0's
       value written at code 7 is about 10 % too large, outside 5 % or 2 ps.
     - medium
     - Constraints are measured at codes 0, 3 and 7 and interpolated linearly
       in code. CI measures tt code 5 directly against the interpolated value
       within 5 % or 2 ps, and make sweep checks all eight codes.
     - Not built yet (sequential characterisation, release 2). Listed as
       plan:char:sequential.
     - The tt code 5 test in CI and the sweep.

2 Cases from the second review
==============================

The second review of the architecture raised two more cases after the fixes
above. Both concern parts that are not built yet, and each has a plan:case row
in signoff/pending.

The cases are listed below.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 11 26 8 22 15 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
     - Test or run
   * - shared_ladder_taps
     - With 20 pF of user logic on the main island's VBP, both islands' 600 ohm
       switches sit on the same tap (1.9 kohm source). The feedback net first
       moves only about 24 % of a code step and then follows the main net's
       time constant of tens of ns. At the sample 12 ns later it has moved far
       less than the 96 % the architecture assumes.
     - high
     - To be evaluated when the block is built. A ladder of the main island's
       own, so the islands share only the code, with its 104 uA added to the
       budget, and a limit on the main island's bias capacitance.
     - Not built yet (Vbb generator in release 1, block in release 2). Listed
       as plan:case:shared_ladder_taps.
     - The one-tap RC deck of section 3 shows the case. The loop bench with a
       20 pF main island must cover it once the block exists.
   * - ff_lock_band
     - With 33 slices A is at stage 126 and C at stage 132. At 17.32 ps a
       stage (code 7, 125 C) and 17.25 ps (code 0, -40 C) the band runs from
       126 x 17.32 = 2182 ps to 132 x 17.25 = 2277 ps, so a period near
       2.23 ns locks at both temperature extremes. The architecture compared
       single-stage delays only.
     - medium
     - Compute the band with the real stage counts to A and C, and choose each
       corner's fext inside it. A corner is out of range only when its band is
       empty.
     - Not built yet (line-only band check, release 2). Listed as
       plan:case:ff_lock_band.
     - Line-only band check per corner, with ff in make sweep.

3 Shared ladder taps
====================

benches/review/shared_ladder_taps.sp models one code step as a 1 V step
behind the 1.9 kohm Thevenin resistance of tap 7, with a 600 ohm switch to the
feedback net (1.5 pF) and another to the main net (20 pF). A second copy holds
the feedback net alone on its tap. The figures below come from
``ngspice -b benches/review/shared_ladder_taps.sp`` (ngspice 45, one thread).

.. list-table:: Feedback net after one code step
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Shared tap
     - Own tap
   * - Share of the step at 2 ns
     - 18 %
     - not measured
   * - Share of the step at 12 ns
     - 37 %
     - 96 %
   * - Time to 96 % of the step
     - 156 ns
     - 12.1 ns

The case therefore holds for the architecture as written. The feedback net
needs about thirteen times the sampling interval to settle, so the comparator
judges a step that has barely acted. The main net itself reaches 20 % of the
step at 12 ns.

4 Open point found while entering the review
============================================

The architecture budgets the bias settling against the 12 ns from the
register edge (clk2) to the next sample. The line is launched by the rising
edge of clk0, 8 ns after that register edge at tt, and its delay is set by the
bias while it propagates. The safer reference is the 8 ns to the launch,
against which 5.3 ns to a quarter step still fits. The point is listed as
plan:case:settling_reference and must be checked by the lock bench.
