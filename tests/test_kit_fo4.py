# =============================================================================
#  test_kit_fo4.py : two-half cells against their kit cells at code 0
# =============================================================================

import itertools
import os
import re
import shutil
import subprocess
import time

import pytest

from icvara import liberty
from icvara.characterise import CharacterisationError, corners, header, kit
from icvara.liberty import LibertyError
from icvara.spice import SpiceError, measures

from conftest import ROOT

CONFIG    = ROOT / "signoff" / "icvara.toml"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS   = ("tt_b0", "ss_b0")
LIBERTY   = ROOT / "lib" / "icvara_tt_1p20V_25C_b0.lib"
TIMEOUT_S = 600                     # ends a hung run; each deck takes about 2 s
ERROR     = re.compile(r"^\s*(error\b|fatal\b)|failed!?$|no such vector|simulation\(s\) aborted|"
                       r"timestep too small|unable to open|undefined parameter", re.I)

# icvara cell, kit cell, inputs, output; the input under test of a NAND2 is
# driven while the other one is held high
PAIRS = {
    "inv_2":   ("icvara_inv_2", "sg13g2_inv_2", ("A",), "Y"),
    "nand2_1": ("icvara_nand2_1", "sg13g2_nand2_1", ("A", "B"), "Y"),
}

# Each pair holds the same devices, so delays differ by the extracted wiring
# and the well bias only. 10 % still catches a factor of 2 or a swapped edge.
DELAY_BAND = 0.10

# The same devices with the same bodies at code 0 leak alike; 2 % catches a
# missing source or a swapped state.
LEAKAGE_BAND = 0.02

# The Liberty delay at the deck's own input slew and load. The load is four
# times the Liberty capacitance of the driven pin, so the loads' Miller charge
# and the slew's shape away from a straight ramp are left out.
LIBERTY_BAND = 0.10


# -----------------------------------------------------------------------------
#  Netlists and the deck
# -----------------------------------------------------------------------------

def extract(cells):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH, so the cells can't be extracted")
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *cells,
                             "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        pytest.fail(f"signoff extract failed (exit {result.returncode}, missing {missing}): "
                    f"{(result.stdout + result.stderr).strip()[-400:]}")
    return paths


def ports(path, cell):
    """Port names of a subcircuit, in order."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    pytest.fail(f"{path} holds no .subckt {cell}")


def instance(name, cell, order, nets):
    missing = [port for port in order if port not in nets]
    if missing:
        pytest.fail(f"{cell}: no net for port {' '.join(missing)}")
    return f"x{name} {' '.join(nets[port] for port in order)} {cell}"


def chain(side, cell, order, inputs, pin, output, bias):
    """Shaper, three side loads, cell under test and four loads on one input.

    Each cell is driven on pin; its other inputs sit at the side's VDD.
    Returns the deck lines, with the output of the cell under test at y{side}."""
    supply = {"VDD": f"vdd{side}", "VSS": f"vss{side}"}
    if bias:
        supply.update({"VBP": f"vbp{side}", "VBN": f"vbn{side}"})
    others = {other: f"vdd{side}" for other in inputs if other != pin}

    def nets(driven, out):
        return {**supply, **others, pin: driven, output: out}

    lines = [instance(f"shape{side}", cell, order, nets(f"in{side}", f"a{side}"))]
    lines += [instance(f"side{side}{k}", cell, order, nets(f"a{side}", f"s{side}{k}"))
              for k in range(3)]
    lines.append(instance(f"dut{side}", cell, order, nets(f"a{side}", f"y{side}")))
    lines += [instance(f"load{side}{k}", cell, order, nets(f"y{side}", f"z{side}{k}"))
              for k in range(4)]
    return lines


def deck(pair, pin, netlists, corner):
    icvara, reference, inputs, output = PAIRS[pair]
    vdd = corner.vdd
    lines = [f"* {icvara} against {reference}, FO4 on {pin} at {corner.name}", *header(corner),
             f".param vdd={vdd:g}", *[f'.include "{path}"' for path in netlists.values()]]

    # supplies: own sources for each cell, bodies of icvara at code 0
    for side in ("i", "k"):
        lines += [f"vvdd{side} vdd{side} 0 {vdd:g}", f"vvss{side} vss{side} 0 0"]
    lines += [f"vvbp vbpi 0 {vdd:g}", "vvbn vbni 0 0"]
    lines += chain("i", icvara, ports(netlists[icvara], icvara), inputs, pin, output, True)
    lines += chain("k", reference, ports(netlists[reference], reference), inputs, pin, output,
                   False)

    # one 40 ps ramp into both shaping stages
    lines += ["vhold hold 0 0",
              f"vin in hold pwl(0 0 0.2n 0 0.24n {vdd:g} 1.2n {vdd:g} 1.24n 0)",
              "vini in ini 0", "vink in ink 0"]

    # leakage of a lone cell in each input state, on supplies of its own
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    for side, cell in (("i", icvara), ("k", reference)):
        nets = {"VDD": f"lvdd{side}", "VSS": "0", "VBP": f"lvdd{side}", "VBN": "0",
                output: f"ly{side}"}
        nets.update({name: f"l{side}{name}" for name in inputs})
        lines.append(instance(f"leak{side}", cell, ports(netlists[cell], cell), nets))
        lines.append(f"vlvdd{side} lvdd{side} 0 {vdd:g}")
        lines += [f"vl{side}{name} l{side}{name} 0 0" for name in inputs]

    lines += [".control", "set num_threads=1"]
    for state in states:
        tag = "".join(map(str, state))
        for side in ("i", "k"):
            for name, level in zip(inputs, state):
                lines.append(f"alter vl{side}{name} dc = {level * vdd:g}")
        lines.append("op")
        for side in ("i", "k"):
            terms = [f"v(lvdd{side})*i(vlvdd{side})"]
            terms += [f"v(l{side}{name})*i(vl{side}{name})" for name in inputs]
            lines += [f"let leak_{side}_{tag} = -1e12 * ({' + '.join(terms)})",
                      f"echo leak_{side}_{tag}_pw = $&leak_{side}_{tag}"]

    # output rises on the first input edge and falls on the second
    lines += ["tran 1p 2.2n"]
    low, high = 0.2 * vdd, 0.8 * vdd
    lines += [f"meas tran slew_rise trig v(ai) val={low:g} rise=1 targ v(ai) val={high:g} rise=1",
              f"meas tran slew_fall trig v(ai) val={high:g} fall=1 targ v(ai) val={low:g} fall=1",
              "let slew_rise_ps = 1e12 * slew_rise", "let slew_fall_ps = 1e12 * slew_fall",
              "echo slew_rise_ps = $&slew_rise_ps", "echo slew_fall_ps = $&slew_fall_ps"]
    for side in ("i", "k"):
        lines += [f"meas tran rise_{side} trig v(a{side}) val={vdd / 2:g} fall=1 "
                  f"targ v(y{side}) val={vdd / 2:g} rise=1",
                  f"meas tran fall_{side} trig v(a{side}) val={vdd / 2:g} rise=1 "
                  f"targ v(y{side}) val={vdd / 2:g} fall=1",
                  f"let rise_{side}_ps = 1e12 * rise_{side}",
                  f"let fall_{side}_ps = 1e12 * fall_{side}",
                  f"echo rise_{side}_ps = $&rise_{side}_ps",
                  f"echo fall_{side}_ps = $&fall_{side}_ps"]
    lines += ["quit", ".endc", ".end"]
    names = [f"{edge}_{side}_ps" for edge in ("rise", "fall") for side in ("i", "k")]
    names += ["slew_rise_ps", "slew_fall_ps"]
    names += [f"leak_{side}_{''.join(map(str, state))}_pw" for state in states
              for side in ("i", "k")]
    return "\n".join(lines) + "\n", names


def run(text, names, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT_S} s; see {folder}")
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed (exit {result.returncode}): {errors[:3]}; see {folder}")
    try:
        return measures(log, names)
    except SpiceError as error:
        pytest.fail(f"{error}; see {folder}")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Figures of every pair, input and corner."""
    cells = sorted({cell for pair in PAIRS.values() for cell in pair[:2]})
    netlists = extract(cells)
    try:
        known = corners(CONFIG)
    except CharacterisationError as error:
        pytest.fail(str(error))
    root = tmp_path_factory.mktemp("kit_fo4")
    found = {}
    for pair, (icvara, reference, inputs, _) in PAIRS.items():
        for pin, name in itertools.product(inputs, CORNERS):
            start = time.perf_counter()
            text, names = deck(pair, pin, {icvara: netlists[icvara],
                                           reference: netlists[reference]}, known[name])
            figures = run(text, names, root / f"{pair}_{pin}_{name}")
            found[pair, pin, name] = figures
            print(f"\n{icvara} against {reference}, FO4 on {pin} at {name} "
                  f"({time.perf_counter() - start:.1f} s)")
            for side, cell in (("i", icvara), ("k", reference)):
                rise, fall = figures[f"rise_{side}_ps"], figures[f"fall_{side}_ps"]
                leak = "  ".join(f"{key.split('_')[2]} {value:.2f}" for key, value
                                 in figures.items() if key.startswith(f"leak_{side}_"))
                print(f"  {cell:16s} rise {rise:7.2f} ps  fall {fall:7.2f} ps  "
                      f"mean {(rise + fall) / 2:7.2f} ps  leakage pW by state {leak}")
    return found


CASES = [(pair, pin, name) for pair, (_, _, inputs, _) in PAIRS.items() for pin in inputs
         for name in CORNERS]


# -----------------------------------------------------------------------------
#  Delay and leakage against the kit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pair, pin, name", CASES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fo4_delay_against_kit(results, pair, pin, name, edge):
    figures = results[pair, pin, name]
    icvara, reference = figures[f"{edge}_i_ps"], figures[f"{edge}_k_ps"]
    assert icvara > 0 and reference > 0
    assert abs(icvara / reference - 1) <= DELAY_BAND, \
        f"{pair} {pin} {name} {edge}: {icvara:.2f} ps against {reference:.2f} ps"


@pytest.mark.parametrize("pair, pin, name", CASES)
def test_leakage_against_kit(results, pair, pin, name):
    figures = results[pair, pin, name]
    states = sorted({key.split("_")[2] for key in figures if key.startswith("leak_")})
    for state in states:
        icvara, reference = figures[f"leak_i_{state}_pw"], figures[f"leak_k_{state}_pw"]
        assert reference > 0, f"{pair} {name} state {state}: kit leakage {reference} pW"
        assert abs(icvara / reference - 1) <= LEAKAGE_BAND, \
            f"{pair} {name} state {state}: {icvara:.2f} pW against {reference:.2f} pW"


# -----------------------------------------------------------------------------
#  Liberty against the FO4 deck
# -----------------------------------------------------------------------------

def between(points, value):
    """Index of the grid interval holding value, and the share across it."""
    if not points[0] <= value <= points[-1]:
        pytest.fail(f"{value:.5g} lies outside the table's index {points[0]} to {points[-1]}")
    index = max(k for k in range(len(points) - 1) if points[k] <= value)
    return index, (value - points[index]) / (points[index + 1] - points[index])


def interpolate(table, slew_ns, load_pf):
    """Bilinear value of a Liberty delay table, in ns."""
    try:
        slews = [float(v) for v in table.attributes["index_1"][0][0].split(",")]
        loads = [float(v) for v in table.attributes["index_2"][0][0].split(",")]
        rows = liberty.values(table)
    except (KeyError, IndexError, ValueError, LibertyError) as error:
        pytest.fail(f"table {table.kind} not read: {error}")
    i, u = between(slews, slew_ns)
    j, v = between(loads, load_pf)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def liberty_delays(cell, pin, output, slews):
    """Liberty rise and fall delay in ps at the deck's input slews and FO4 load."""
    if not LIBERTY.is_file():
        pytest.fail(f"no committed Liberty {LIBERTY}")
    found = liberty.parse(LIBERTY.read_text()).find("cell", cell)
    if not found:
        pytest.fail(f"{LIBERTY.name} holds no cell {cell}")
    driven = found[0].find("pin", pin)
    if not driven:
        pytest.fail(f"{cell} has no pin {pin}")
    load = 4 * float(driven[0].attributes["capacitance"])
    arcs = [timing for timing in found[0].find("pin", output)[0].find("timing")
            if timing.attributes.get("related_pin") == pin]
    if len(arcs) != 1:
        pytest.fail(f"{cell}: {len(arcs)} timing groups from {pin} to {output}")

    # a negative-unate arc: the output rises on a falling input
    delays = {}
    for edge, slew in (("rise", slews["fall"]), ("fall", slews["rise"])):
        tables = arcs[0].find(f"cell_{edge}")
        if not tables:
            pytest.fail(f"{cell} {pin} to {output} has no cell_{edge}")
        delays[edge] = interpolate(tables[0], slew / 1e3, load) * 1e3
    return delays, load


@pytest.mark.parametrize("pair, pin", [(pair, pin) for pair, (_, _, inputs, _) in PAIRS.items()
                                       for pin in inputs])
def test_liberty_against_fo4_deck(results, pair, pin):
    icvara, _, _, output = PAIRS[pair]
    figures = results[pair, pin, "tt_b0"]
    slews = {"rise": figures["slew_rise_ps"], "fall": figures["slew_fall_ps"]}
    table, load = liberty_delays(icvara, pin, output, slews)
    for edge in ("rise", "fall"):
        deck_ps = figures[f"{edge}_i_ps"]
        print(f"\n{icvara} {pin} to {output} {edge} at tt_b0: deck {deck_ps:.2f} ps, Liberty "
              f"{table[edge]:.2f} ps at {slews['fall' if edge == 'rise' else 'rise']:.1f} ps "
              f"input slew and {load * 1e3:.2f} fF, ratio {table[edge] / deck_ps:.4f}")
        assert abs(table[edge] / deck_ps - 1) <= LIBERTY_BAND


# The datasheet quotes B, the outer input next to VSS, as the slower one. It
# must discharge the series node as well as Y.
@pytest.mark.parametrize("name", CORNERS)
def test_nand2_slower_input(results, name):
    means = {pin: sum(results["nand2_1", pin, name][f"{edge}_i_ps"]
                      for edge in ("rise", "fall")) / 2 for pin in ("A", "B")}
    print(f"\nicvara_nand2_1 FO4 mean delay at {name}: A {means['A']:.2f} ps, "
          f"B {means['B']:.2f} ps")
    assert means["B"] > means["A"]


def test_interpolation_by_hand():
    class Table:
        kind = "cell_rise"
        attributes = {"index_1": [["0.1, 0.2"]], "index_2": [["0.01, 0.03"]],
                      "values": [["1.0, 3.0", "2.0, 6.0"]]}
    # the corners weigh 0.25 0.25 0.25 0.25 at the middle
    assert interpolate(Table, 0.15, 0.02) == pytest.approx((1 + 3 + 2 + 6) / 4)
    assert interpolate(Table, 0.2, 0.01) == pytest.approx(2.0)
    assert interpolate(Table, 0.1, 0.03) == pytest.approx(3.0)


def test_point_outside_the_table_fails():
    with pytest.raises(pytest.fail.Exception, match="outside the table's index"):
        between([0.1, 0.2], 0.25)
