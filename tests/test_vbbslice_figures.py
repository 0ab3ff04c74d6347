# =============================================================================
#  test_vbbslice_figures.py : Vbb slice bench figures, second opinions
# =============================================================================

import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from icvara import cdl
from icvara.characterise import CharacterisationError, corners, header, kit, ports

from conftest import ROOT, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
import vbbslice_post  # noqa: E402

CONFIG    = ROOT / "signoff" / "icvara.toml"
BENCH     = ROOT / "benches" / "vbbslice.sp"
CELLS     = ("icvara_vbbhead_1", "icvara_vbbslice_1", "icvara_vbbspan_1")
EXTRACTED = ROOT / "build" / "extracted"
CORNERS   = ("tt_b0", "ss_b0")
CODES     = range(1, 8)                 # the slices; code 0 is the head at the rails
STEPS     = 33
FIRST     = vbbslice_post.LOADS[0]      # the bench's first load on each bias net, uA
LOAD_A    = FIRST * 1e-6
DROPS_V   = (0.3e-3, 0.9e-3)            # forced tap-to-bias drops, about the bench's own
WORKERS   = 2
TIMEOUT_S = 300                         # ends a hung run; the bench takes about 6 s

# r3_cmc's own reference temperature, which the kit's rppd card leaves at its
# default
TNOM_C = 27.0

# The hand droop was within 1.2 % of the bench at every tap on the CDL
# schematics (P tap 7 at ss_b0 the farthest, where the off slices' leakage
# feeds part of the VBP load from the taps above).  A doubled or halved load
# or a P tap read as an N tap falls far outside 5 %.  The bench prints six
# digits, which is 10 uV on a tap above 1 V.
TAP_BAND     = 0.05
RESOLUTION_V = 10e-6

# The bench's load step also moves the tap down by about 5 mV, which raises
# the PMOS figure and lowers the NMOS one against the slice alone at fixed
# taps.  On the CDL schematics they agreed to 2.6 % (NMOS at ss_b0, code 7),
# while each bench figure lies 12 % or more from the other device's figure
# alone at every code.
RON_BAND = 0.05


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def netlists():
    """The three extracted cells, each with the configuration's port order."""
    try:
        configured = {entry["name"]: entry["ports"].split()
                      for entry in tomllib.loads(CONFIG.read_text()).get("cell", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        pytest.fail(f"{CONFIG.name}: {error}")
    found = []
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"no extracted netlist {path}; run signoff extract first")
        try:
            order = ports(path, cell)
        except CharacterisationError as error:
            pytest.fail(str(error))
        if order != configured.get(cell):
            pytest.fail(f"{path.name}: ports {' '.join(order)}, not the configuration's "
                        f"{configured.get(cell)}, and the decks connect them by position")
        found.append(path)
    return found


def simulate(title, body, corner, folder):
    """A deck on the characteriser's model header and the extracted cells."""
    cells = netlists()
    return run_deck(title, [*(f'.include "{path}"' for path in cells), *body], corner, folder)


def run_deck(title, body, corner, folder):
    """A deck on the characteriser's model header, one thread, own folder."""
    try:
        models = header(corner)
    except CharacterisationError as error:
        pytest.fail(str(error))
    lines = [title, *models, f".param vdd={corner.vdd:g}", *body]
    return run_ngspice(lines, "deck.sp", folder, corner.name, TIMEOUT_S)


def bench_points(folder):
    try:
        return vbbslice_post.read(folder / vbbslice_post.FILE)
    except vbbslice_post.SweepError as error:
        pytest.fail(str(error))


def bench_resistances(points, where):
    try:
        return vbbslice_post.resistances(points, where)
    except vbbslice_post.SweepError as error:
        pytest.fail(str(error))


def alone_deck(taps):
    """One selected slice with its taps forced at the bench's levels.

    Each pass device sees its tap on one side and the tap less a forced drop
    on the other, and the drop source is swept over DROPS_V.
    """
    low, high = DROPS_V
    body = [
        ".param ptap = 0.6",
        ".param ntap = 0.6",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        "vselect SEL 0 {vdd}",
        "vptap   PT  0 {ptap}",
        "vntap   NB  0 {ntap}",
        f"vpdrop  PT  VBP {low:g}",
        f"vndrop  NB  VBN {low:g}",
        "xdut    SEL PT PT NB NB VDD VSS VBP VBN icvara_vbbslice_1",
        ".control",
        "set num_threads=1",
        "echo > ron_alone.txt",
    ]
    for code, (ptap, ntap) in taps.items():
        body += [f"alterparam ptap={ptap:.9g}", f"alterparam ntap={ntap:.9g}", "reset"]
        # each sweep is a plot of its own, so the PMOS figure is kept as a variable
        for device in ("p", "n"):
            body += [f"dc v{device}drop {low:g} {high:g} {high - low:g}",
                     f"let ron = {high - low:g} / (i(v{device}drop)[0] - i(v{device}drop)[1])",
                     f"set ron{device} = $&ron"]
        body.append(f"echo {code} $ronp $ronn >> ron_alone.txt")
    return [*body, ".endc", ".end"]


def alone_resistances(path, codes):
    """PMOS and NMOS on-resistance by code from the single-slice deck."""
    if not path.is_file():
        pytest.fail(f"{path} does not exist; the single-slice deck wrote nothing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            code, pmos, nmos = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            pytest.fail(f"{path.name}: '{line}' is not a code and two resistances")
        if len(words) != 3 or code in found or not (pmos > 0 and nmos > 0):
            pytest.fail(f"{path.name}: '{line}' is not a new code and two resistances")
        found[code] = (pmos, nmos)
    if sorted(found) != sorted(codes):
        pytest.fail(f"{path.name}: codes {sorted(found)}, not {list(codes)}")
    return found


@pytest.fixture(scope="module")
def known():
    try:
        found = corners(CONFIG)
    except CharacterisationError as error:
        pytest.fail(str(error))
    missing = [name for name in CORNERS if name not in found]
    if missing:
        pytest.fail(f"{CONFIG.name} has no corner {missing[0]}")
    return found


@pytest.fixture(scope="module")
def runs(known, tmp_path_factory):
    """The bench, then one selected slice alone, at tt_b0 and ss_b0."""
    root = tmp_path_factory.mktemp("vbbslice_figures")
    title, *body = BENCH.read_text().splitlines()

    def both(name):
        corner = known[name]
        folder = root / f"bench_{name}"
        simulate(title, body, corner, folder)
        points = bench_points(folder)
        taps = {code: (points[code, FIRST].ptap, points[code, FIRST].ntap) for code in CODES}
        alone = root / f"alone_{name}"
        simulate("* single selected slice at its own taps", alone_deck(taps), corner, alone)
        return {"points": points,
                "bench": bench_resistances(points, f"{BENCH.name} at {name}"),
                "alone": alone_resistances(alone / "ron_alone.txt", CODES)}

    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(both, name) for name in CORNERS}
        found = {name: job.result() for name, job in jobs.items()}
    print(f"\nvbbslice bench and single-slice decks: {time.perf_counter() - start:.1f} s")
    return found


def agrees(figure, reference, band, floor=0.0):
    """True where figure is within band of reference, plus an absolute floor."""
    return reference != 0 and abs(figure - reference) <= band * abs(reference) + floor


# -----------------------------------------------------------------------------
#  Tap voltages by hand
# -----------------------------------------------------------------------------

def section(text, name, where):
    """One .LIB section of a corner file."""
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\b", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"{where} has no section {name}")
    return match.group(1)


def parameter(text, name, where):
    match = re.search(rf"(?<![\w.]){name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(?![\w.])", text, re.I)
    if not match:
        pytest.fail(f"{where} gives no number for {name}")
    return float(match.group(1))


def unit_segment():
    """Width and length of the ladder's one segment, from the schematics."""
    sizes = set()
    for cell in CELLS:
        try:
            subckt = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
        except cdl.CdlError as error:
            pytest.fail(str(error))
        for device in subckt.devices:
            if device.model in cdl.RES_MODELS:
                if device.params.get("b", 0) != 0 or device.params.get("m", 1) != 1:
                    pytest.fail(f"{cell}: {device.name} is not one straight segment")
                sizes.add((device.params["w"], device.params["l"]))
    if len(sizes) != 1:
        pytest.fail(f"the Vbb cells hold {len(sizes)} resistor sizes, not one unit segment")
    return sizes.pop()


def segment_ohm(corner, models=None):
    """One rppd segment at the corner's temperature, from the kit's model files.

    The sheet part is rsh times l over the effective width, which the rppd
    subcircuit widens by its own offset and the r3_cmc card by xw (in um).
    Each end adds rzspec/w.  The sheet part follows tc1 and tc2, the ends
    tc1rc, both from TNOM_C.
    """
    models = models or kit() / "libs.tech" / "ngspice" / "models"
    corners_file, library = models / "cornerRES.lib", models / "resistors_mod.lib"
    for path in (corners_file, library):
        if not path.is_file():
            pytest.fail(f"no kit model file {path}")
    sheet = parameter(section(corners_file.read_text(), f"res_{corner.res}", corners_file.name),
                      "rsh_rppd", f"{corners_file.name} res_{corner.res}")

    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\b", library.read_text(),
                      re.M | re.S | re.I)
    if not match:
        pytest.fail(f"{library.name} has no rppd subcircuit")
    text, where = match.group(1), f"{library.name} rppd"
    offset = re.search(r"\bweff\s*=\s*w\s*\+\s*([\d.]+e-\d+)\s*$", text, re.M)
    if not offset:
        pytest.fail(f"{where}: weff is not w plus a fixed offset")
    for name in ("tnom", "rcw", "tc2rc", "tc1w", "tc1l"):
        if re.search(rf"(?<![\w.]){name}\s*=", text, re.I):
            pytest.fail(f"{where} sets {name}, which the hand figure leaves out")
    ends, xw = parameter(text, "rzspec", where), parameter(text, "xw", where) * 1e-6
    tc1, tc2, tc1rc = (parameter(text, name, where) for name in ("tc1", "tc2", "tc1rc"))

    width, length = unit_segment()
    rise = corner.temp - TNOM_C
    effective = width + float(offset.group(1)) + xw
    body = sheet * length / effective * (1 + tc1 * rise + tc2 * rise ** 2)
    return body + 2 * ends / width * (1 + tc1rc * rise)


def transfer(first, second, segment):
    """Voltage at ladder position first per ampere drawn at second, in ohm.

    Positions count segments up from VSS, so a tap at x sees x segments
    below it and STEPS - x above.
    """
    low, high = sorted((first, second))
    return segment * low * (STEPS - high) / STEPS


def droops_by_hand(segment, code, load=LOAD_A):
    """P and N tap droop below the ideal division with load on both nets.

    Each tap droops by the load through its own Thevenin resistance, R above
    in parallel with R below, and by the other net's load through the
    resistance that the two taps share, because both hang on one ladder.
    """
    ptap, ntap = STEPS - code, code
    return (load * (transfer(ptap, ptap, segment) + transfer(ptap, ntap, segment)),
            load * (transfer(ntap, ntap, segment) + transfer(ntap, ptap, segment)))


def droops_of_bench(point, code):
    """P and N tap droop below the ideal division in the bench, in V."""
    return (point.vdd * (1 - code / STEPS) - point.ptap, point.vdd * code / STEPS - point.ntap)


@pytest.mark.parametrize("name", CORNERS)
def test_taps_by_hand(runs, known, name):
    segment = segment_ohm(known[name])
    points = runs[name]["points"]
    print(f"\n{name}: segment {segment:.3f} ohm")
    wrong = []
    for code in CODES:
        bench = droops_of_bench(points[code, FIRST], code)
        hand = droops_by_hand(segment, code)
        for net, figure, reference in zip("PN", bench, hand):
            print(f"  {net} tap {code}: bench droop {1e3 * figure:.4f} mV, "
                  f"hand {1e3 * reference:.4f} mV, ratio {figure / reference:.4f}")
            if not agrees(figure, reference, TAP_BAND, RESOLUTION_V):
                wrong.append(f"{net} tap {code} droops {1e3 * figure:.4f} mV against "
                             f"{1e3 * reference:.4f} mV by hand")
    assert not wrong, f"{name}: " + "; ".join(wrong)


# The bias nets sit one pass-device drop below their taps, taken at the load
# with the slice-alone figure.
@pytest.mark.parametrize("name", CORNERS)
def test_bias_nets_by_hand(runs, known, name):
    segment = segment_ohm(known[name])
    points, alone = runs[name]["points"], runs[name]["alone"]
    wrong = []
    print(f"\n{name}")
    for code in CODES:
        point = points[code, FIRST]
        bench = (point.vdd * (1 - code / STEPS) - point.vbp, point.vdd * code / STEPS - point.vbn)
        hand = [droop + LOAD_A * ron for droop, ron in zip(droops_by_hand(segment, code),
                                                           alone[code])]
        for net, figure, reference in zip(("VBP", "VBN"), bench, hand):
            print(f"  {net} code {code}: bench {1e3 * figure:.4f} mV below ideal, "
                  f"hand {1e3 * reference:.4f} mV, ratio {figure / reference:.4f}")
            if not agrees(figure, reference, TAP_BAND, RESOLUTION_V):
                wrong.append(f"{net} code {code} {1e3 * figure:.4f} mV below ideal against "
                             f"{1e3 * reference:.4f} mV by hand")
    assert not wrong, f"{name}: " + "; ".join(wrong)


# The supply feeds the 33 segments in series and, through the ladder, the two
# loads of 1 uA, which add at most 2 % at 104 uA.
SUPPLY_BAND = 0.03


@pytest.mark.parametrize("name", CORNERS)
def test_supply_current_by_hand(runs, known, name):
    segment = segment_ohm(known[name])
    points = runs[name]["points"]
    for code in range(8):
        point = points[code, FIRST]
        hand = 1e6 * point.vdd / (STEPS * segment)
        print(f"  {name} code {code}: supply {point.supply_ua:.3f} uA, hand {hand:.3f} uA")
        assert agrees(point.supply_ua, hand, SUPPLY_BAND), (code, point.supply_ua, hand)


# a doubled or halved load, or a P tap read as an N tap, must leave the band
@pytest.mark.parametrize("name", CORNERS)
def test_tap_band_rejects_faults(runs, known, name):
    segment = segment_ohm(known[name])
    points = runs[name]["points"]
    for code in CODES:
        bench = droops_of_bench(points[code, FIRST], code)
        for scale in (2, 0.5):
            for figure, reference in zip(bench, droops_by_hand(segment, code, scale * LOAD_A)):
                assert not agrees(figure, reference, TAP_BAND, RESOLUTION_V)
        point = points[code, FIRST]
        swapped = (point.vdd * (1 - code / STEPS) - point.ntap,
                   point.vdd * code / STEPS - point.ptap)
        for figure, reference in zip(swapped, droops_by_hand(segment, code)):
            assert not agrees(figure, reference, TAP_BAND, RESOLUTION_V)


# -----------------------------------------------------------------------------
#  On-resistance against the slice alone
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("device", ["PMOS", "NMOS"])
def test_ron_against_slice_alone(runs, name, device):
    side = 0 if device == "PMOS" else 1
    bench, alone = runs[name]["bench"], runs[name]["alone"]
    wrong = []
    print(f"\n{name} {device}")
    for code in CODES:
        figure, reference = bench[code][side], alone[code][side]
        print(f"  code {code}: bench {figure:.2f} ohm, slice alone {reference:.2f} ohm, "
              f"ratio {figure / reference:.4f}")
        if not agrees(figure, reference, RON_BAND):
            wrong.append(f"code {code} {figure:.2f} ohm against {reference:.2f} ohm alone")
    assert not wrong, f"{name} {device}: " + "; ".join(wrong)


# the other device's figure, or a doubled or halved one, must leave the band
@pytest.mark.parametrize("name", CORNERS)
def test_ron_band_rejects_faults(runs, name):
    bench, alone = runs[name]["bench"], runs[name]["alone"]
    for code in CODES:
        for side in (0, 1):
            assert not agrees(bench[code][side], alone[code][1 - side], RON_BAND)
            for scale in (2, 0.5):
                assert not agrees(scale * bench[code][side], alone[code][side], RON_BAND)


# -----------------------------------------------------------------------------
#  Failures of the runs and of the hand figure
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(known, tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        simulate("* empty", [".end"], known["tt_b0"], tmp_path / "run")


def test_netlist_in_another_port_order_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    for cell in CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} VDD VSS VBP VBN\n.ends\n")
    with pytest.raises(pytest.fail.Exception, match="not the configuration's"):
        netlists()


def test_missing_ngspice_fails(known, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on the PATH"):
        run_deck("* empty", [".end"], known["tt_b0"], tmp_path / "run")


@pytest.mark.parametrize("text, says", [
    ("1 310.5 250.1\n2 nan 251\n", "not a new code"),
    ("1 310.5\n", "not a code and two resistances"),
    ("1 310.5 250.1\n1 310.5 250.1\n", "not a new code"),
    ("1 -310.5 250.1\n", "not a new code"),
    ("1 310.5 250.1\n", "codes [1], not"),
])
def test_garbled_single_slice_output_fails(tmp_path, text, says):
    path = tmp_path / "ron_alone.txt"
    path.write_text(text)
    with pytest.raises(pytest.fail.Exception, match=re.escape(says)):
        alone_resistances(path, CODES)


def test_missing_single_slice_output_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="wrote nothing"):
        alone_resistances(tmp_path / "ron_alone.txt", CODES)


def test_garbled_bench_output_fails(tmp_path):
    (tmp_path / vbbslice_post.FILE).write_text("0 1 1.2 1.19979\n")
    with pytest.raises(pytest.fail.Exception, match="a measure failed"):
        bench_points(tmp_path)


def test_segment_by_hand_against_kit_values(known):
    # rsh 260 ohm, 0.585 um over 0.642 um, two ends of 35e-6 / 0.63e-6 ohm, 2 K below TNOM_C
    rise = 25 - TNOM_C
    hand = 260 * 0.585 / 0.642 * (1 + 170e-6 * rise + 0.4e-6 * rise ** 2) \
        + 2 * 35e-6 / 0.63e-6 * (1 - 950e-6 * rise)
    assert segment_ohm(known["tt_b0"]) == pytest.approx(hand, rel=1e-9)


# one segment in ngspice against the hand figure, 36 mV across it as in the ladder
@pytest.mark.parametrize("name", CORNERS)
def test_segment_by_hand_against_one_resistor_run(known, tmp_path, name):
    corner = known[name]
    width, length = unit_segment()
    step = corner.vdd / STEPS
    log = run_deck("* one rppd segment", [
        f"vstep a 0 {step:.9g}",
        "vbody b 0 {vdd}",
        f"xsegment a 0 b rppd w={width:.6g} l={length:.6g} b=0 m=1",
        ".control",
        "op",
        f"let segment = {step:.9g} / -i(vstep)",
        "echo segment_ohm = $&segment",
        ".endc",
        ".end"], corner, tmp_path / "run")
    found = re.findall(r"^segment_ohm = (\S+)$", log, re.M)
    if len(found) != 1:
        pytest.fail(f"the one-resistor run printed {len(found)} segment figures")
    print(f"\n{name}: segment {float(found[0]):.3f} ohm in ngspice, "
          f"{segment_ohm(corner):.3f} ohm by hand")
    assert float(found[0]) == pytest.approx(segment_ohm(corner), rel=1e-3)


@pytest.mark.parametrize("name", ["tc1rc", "rzspec"])
def test_kit_card_without_a_value_fails(known, tmp_path, name):
    models = kit() / "libs.tech" / "ngspice" / "models"
    shutil.copy(models / "cornerRES.lib", tmp_path)
    text = (models / "resistors_mod.lib").read_text()
    (tmp_path / "resistors_mod.lib").write_text(re.sub(rf"\b{name}=", f"x{name}=", text))
    with pytest.raises(pytest.fail.Exception, match=f"no number for {name}"):
        segment_ohm(known["tt_b0"], tmp_path)


def test_unknown_resistor_corner_fails(known, tmp_path):
    models = kit() / "libs.tech" / "ngspice" / "models"
    shutil.copy(models / "resistors_mod.lib", tmp_path)
    text = (models / "cornerRES.lib").read_text()
    (tmp_path / "cornerRES.lib").write_text(text.replace(".LIB res_typ\n", ".LIB res_nokit\n"))
    with pytest.raises(pytest.fail.Exception, match="no section res_typ"):
        segment_ohm(known["tt_b0"], tmp_path)
