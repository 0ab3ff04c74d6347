# icvara

icvara is a library of well-biased double-height standard cells for the IHP
SG13G2 process, built for a speed-adaptive threshold-voltage (SA-Vt) loop
after the Hitachi paper "A Delay Distribution Squeezing Scheme with
Speed-Adaptive Threshold-Voltage CMOS (SA-Vt CMOS) for Low Voltage LSIs". Every
PMOS sits in an n-well tied to VBP and every NMOS in an isolated p-well tied to
VBN, so a bias generator can hold the cells' delay constant from -40 to
125 C.

## Use

Two commands, from the project's root:

| Command     | What it does |
|-------------|--------------|
| `make`      | builds the library: the Magic scripts from the Python recipes, then GDS and LEF from Magic in batch, under build/, with nBuLay cut from under the ladder's resistor bodies (icvara/slot.py) |
| `make lib`  | characterises the logic cells at every corner into build/lib, and writes their Verilog models with delays into build/verilog |
| `make block` | places and routes the bias ring block in OpenROAD and merges it into build/gds/icvara_biasring.gds |
| `make test` | the tests: a fresh build and characterisation, the block, the own tests (pytest), the isolation check, then `signoff run signoff/icvara.toml` whole |
| `make isolation` | the isolation check of each island array and of the block: the kit's DRC and KLayout LVS, and every island NMOS body on VBN |

`make views` copies the freshly written Magic scripts, LEF files, Liberty
files, Verilog models and the block's CDL over the committed ones in magic/,
lef/, lib/ and cells/. CI runs `.ci/run`, which installs what the
project needs and calls `make test`.

## Sign-off

The library is signed off by `signoff`, a sign-off command that this project
needs and does not contain. Its configuration is signoff/icvara.toml, which
includes the locked specification limits in signoff/icvara.limits.toml. Only a
last line of `SIGNOFF PASS` is signed off. Until then the verdict is
`SIGNOFF OPEN` at best, and every open item stands with its reason in
signoff/pending, which `make test` prints. No release is cut while that list
holds a row. Where signoff cannot judge the design, the row's reason starts
with 'tool:' and names the project's own check that stands in. The isolation
check is one: signoff's lvs takes any p-well over nBuLay as isolated, so
`make isolation` runs the kit's own decks on every island array and on the
routed block.

## Characterisation

icvara/characterise.py writes one Liberty file per corner and bias code
(lib/icvara_tt_1p20V_25C_b3.lib and so on) from ngspice runs on the netlist
that `signoff extract` writes, which is the netlist signoff simulates again.
The index grids, units and thresholds are those of sg13g2_stdcell: 7 by 7
tables, delay at 50 %, slew from 20 to 80 %, and a straight input ramp whose
20 to 80 % time is the table's slew. VDD and VSS are the primary power and
ground, VBP is a pg_pin of type nwell and VBN one of type pwell. Each table
(one arc in one side state, all 49 points) is one ngspice process on one
thread in a run folder of its own under build/char, and the slowest side
state is kept point by point. A run that has not ended after 900 s is stopped
and fails the characterisation, so a hung ngspice cannot stall CI. A table
takes about 25 s. Leakage is given per input state as the power
of every source, the input drivers included because they feed the gate
leakage. Internal power is the energy from VDD, VBP and VBN per output edge,
less leakage and less the load's CV2 on a rising output. The output-falling
edge draws little from the supplies, so its fall_power is small and negative
at most points, while the sum of the two is the energy of a full cycle.

The time step is at most a fortieth of the input ramp and never more than
4 ps. A run of tt_b0 and ss_b7 with the cap at 0.5 ps moved no delay by more
than 0.16 % and no slew by more than 0.81 % (STEP_NS set to 0.0005 in
icvara.characterise, then compared table by table with lib/).

The Vbb generator cells (icvara_vbbhead_1, icvara_vbbslice_1 and
icvara_vbbspan_1) have no logic, so their Liberty groups hold the area, the
supply and bias pins, and each pin's direction and capacitance, and carry
dont_use. SEL's capacitance is the charge over a rising and a falling ramp of
the pin-capacitance slew (0.0966 ns), as for the logic cells. A ladder end is
inout, and its capacitance is the imaginary part of its current at 1 MHz with
every other end held at its bias level. These cells have no leakage groups,
because their static current is the ladder's and depends on the code of the
whole generator (its datasheet gives it). tests/test_ladder_liberty.py holds
the span's end capacitance to the ladder division of the extracted wiring
and the rppd model's own capacitance, and the slice's SEL capacitance to the
mean of a small-signal sweep over the swing.

icvara/verilog.py then writes each logic cell's Verilog model with a specify
block whose delays are the tt code-3 tables at 0.0966 ns input slew and
0.0234 pF load.

CharLib (PyPI charlib 1.0.0) was tried first and is not used. It imports a
modified PySpice that is only published as a source repository, so it does
not run from the registry (`import charlib.characterizer.TestManager` fails
on the missing PySpice module). Its source, read for the points that matter
here, drives the input with a ramp whose full swing, not its 20 to 80 % part,
equals the table's slew, writes no pg_pin groups and measures neither
internal power nor leakage per state.

## Benches

The benches are plain ngspice decks in benches/ that signoff runs at the
corners of their specification rows, on the netlists that `signoff extract`
writes. Each sets every bias code itself, the ring bench through the block's
CODE inputs, and writes its figures to a file that a post script of its own
turns into the printed figures.

| Bench | Deck | Prints |
|-------|------|--------|
| bias | benches/bias.sp | FO4 delay of icvara_inv_1 by code, bias.speedup_pct and bias.least_step_pct |
| junction | benches/junction.sp | well junction current of icvara_inv_1 per um of drawn width by code, junction.na_per_um at code 7 |
| ring | benches/ring.sp | frequency and generated VBP and VBN of the bias ring block by code, ring.speedup_pct, ring.least_step_pct, ring.bias_error_mv and ring.settle_ns |
| vbbslice | benches/vbbslice.sp | VBP, VBN and both pass devices' on-resistance by code, vbbslice.tap_error_mv, vbbslice.ron_ohm, vbbslice.off_junction_na and vbbslice.supply_ua |

The vbbslice bench chains icvara_vbbhead_1, seven icvara_vbbslice_1 and
icvara_vbbspan_1 into one island's ladder, with the kit's isolbox sized as in
the ring bench. Each slice's VBP and VBN pins reach the bias nets through a
0 V source of their own. The bench selects every code in turn and takes two
DC operating points, with 1 uA and then 3 uA drawn from each bias net to
ground. The tap error is the farthest that VBP or VBN lies from its ideal
level at 1 uA. A pass device's on-resistance is the change of its
tap-to-bias drop over the change of the current on its own pin between the
two loads, so the leakage on that pin cancels. The figure is the worse
device at the worst code, and the head at code 0 counts as well.
vbbslice.off_junction_na is the sum of the bias pin currents of the head and
the six off slices at code 7, each taken by its size. It holds the off pass
devices' channel leakage as well as their junction current. The datasheet takes it at 125 C with `--at temp=125` at
tt_b0. vbbslice.supply_ua is the largest supply current over the codes, the
ladder's static current with the two loads. tests/test_vbbslice_figures.py holds the taps to a hand calculation
from the kit's rppd model and the on-resistance to one selected slice run
alone. It needs the extracted netlists of the three Vbb cells
(`signoff extract signoff/icvara.toml icvara_vbbhead_1 icvara_vbbslice_1
icvara_vbbspan_1`) and fails without them.

`signoff sim signoff/icvara.toml BENCH --corner tt_b0` prints what a bench
prints while working. The datasheets in doc/cells and doc/biasring.rst give
the figures and the runs that made them.

## Tools

The project uses the tools below, as installed on the build machine.

| Purpose | Tool |
|---------|------|
| Recipes and tests | Python 3.11, pytest |
| Characterisation | ngspice 45 with the kit's .spiceinit and corner model files, run by icvara/characterise.py |
| Layout, GDS, LEF | Magic 8.3 (8.3.629) with the kit's ihp-sg13g2 technology |
| Sign-off | `signoff`, which runs the kit's KLayout DRC, Magic extraction, netgen and ngspice 45 |
| Isolation check | the kit's run_drc.py and run_lvs.py (KLayout 0.30), run by icvara/isolation.py |
| Block place and route | OpenROAD 26Q2, with the kit's LEF and KLayout's LEF/DEF reader for the GDS |
| Process kit | IHP SG13G2 0.3.0 under `$PDK_ROOT/ihp-sg13g2` |

Every tool that the plan names for this stage is served on the machine, so no
substitute is in use.

## Layout of the repository

| Path | Contents |
|------|----------|
| icvara/template.py | the double-height template and its rule check |
| icvara/recipes/ | one layout recipe a cell, the island test array, and the column layer and its router for larger cells (columns.py, router.py) |
| icvara/isolation.py | the isolation check of an island array or a block |
| icvara/blockcdl.py, icvara/blockgds.py | the block's CDL from its Verilog, and its GDS from the routed DEF |
| icvara/characterise.py, icvara/liberty.py, icvara/verilog.py | the characteriser, its Liberty writer and reader, and the Verilog model writer |
| lib/ | Liberty files, one per corner and bias code (generated, committed) |
| block/ | the bias ring block: structural Verilog and the OpenROAD scripts |
| cells/ | hand-written CDL schematics and Verilog models, the logic cells' generated Verilog models and the block's generated CDL |
| magic/ | Magic scripts written by the recipes (generated, committed) |
| lef/ | site LEF and the LEF that Magic writes (generated, committed) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, own cases in tests/cases, planted faults in tests/faults |
| benches/ | SPICE benches and their post-processing |
| doc/ | template datasheet, well study, cell datasheets (doc/cells), bias ring block datasheet and the design review table |
