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

from icvara.characterise import CharacterisationError, corners, header, kit
from icvara.spice import SpiceError, measures

from conftest import ROOT

CONFIG    = ROOT / "signoff" / "icvara.toml"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS   = ("tt_b0", "ss_b0")
TIMEOUT_S = 600                     # ends a hung run; each deck takes about 2 s
ERROR     = re.compile(r"^\s*(error\b|fatal\b)|failed!?$|no such vector|simulation\(s\) aborted|"
                       r"timestep too small|unable to open|undefined parameter", re.I)

# icvara cell, kit cell, inputs, output; the input under test of a NAND2 is
# driven while the other one is held high
PAIRS = {
    "inv_2":   ("icvara_inv_2", "sg13g2_inv_2", ("A",), "Y"),
}

# Each pair holds the same devices, so delays differ by the extracted wiring
# and the well bias only. 10 % still catches a factor of 2 or a swapped edge.
DELAY_BAND = 0.10

# The same devices with the same bodies at code 0 leak alike; 2 % catches a
# missing source or a swapped state.
LEAKAGE_BAND = 0.02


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
