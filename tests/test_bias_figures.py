# =============================================================================
#  test_bias_figures.py : bias and junction bench figures, second opinions
# =============================================================================

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from icvara.characterise import CharacterisationError, corners, header
from icvara.spice import SpiceError, measures

from conftest import CASES, ROOT, run_ngspice
from test_characterise_figures import kit_model, number

sys.path.insert(0, str(ROOT / "benches"))
import bias_post      # noqa: E402
import junction_post  # noqa: E402

CONFIG     = ROOT / "signoff" / "icvara.toml"
NETLIST    = ROOT / "build" / "extracted" / "icvara_inv_1.spice"
BIAS       = ROOT / "benches" / "bias.sp"
RING       = ROOT / "benches" / "bias_ring.sp"
JUNCTION   = ROOT / "benches" / "junction.sp"
CORNERS    = ("tt_b0", "ss_b0")
STAGES     = 11
HOT        = "tt_b7"                # tt at 1.20 V; the bench sweeps every code itself
HOT_C      = 125
CODES      = (4, 7)
WORKERS    = 4
TIMEOUT_S  = 600                    # ends a hung run; the slowest deck takes about 15 s
DEVICE     = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")

# The bench's speed-up was 0.981 of the ring's f7/f0 - 1 at both corners
# (10.85 against 11.06 % at tt, 10.98 against 11.19 % at ss).
SPEEDUP_BAND = 0.06

# The bench's shaping stage is driven by a 40 ps ramp, so the edge on the
# cell under test is sharper than an FO4 edge, and the bench's code-0 mean
# was 3.4 % below the ring's stage delay at both corners. A copy of the
# bench with a second FO4 shaping stage came within 0.2 % of the ring at tt.
DELAY_BAND = 0.10

# The hand figure below was within 5.5 % of the bench in every case (n-well
# at code 4 the farthest), and halving, doubling or a flipped sign all fall
# far outside 15 %.
JUNCTION_BAND = 0.15

# JUNCAP2 constants, as in the kit's Verilog-A
BOLTZMANN  = 1.3806505e-23
CHARGE     = 1.6021918e-19
EPSILON_SI = 8.8541878176e-12 * 11.8
KELVIN     = 273.15
VBI_LOW    = 0.05
PARTS      = ("bot", "sti", "gat")

# ngspice puts its default gmin (1e-12 S) across every diode of the isolbox:
# six between the p-well and the n-well in dpwdnw, four between the n-well
# and the substrate in ddnwpsub.
GMIN             = 1e-12
WELL_SHUNTS      = 6
SUBSTRATE_SHUNTS = 4


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def simulate(deck, corner, folder, temp=None):
    """A bench deck on the characteriser's model header, one thread, own folder."""
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run signoff extract first")
    try:
        models = header(corner)
    except CharacterisationError as error:
        pytest.fail(str(error))
    if temp is not None:
        places = [index for index, line in enumerate(models) if line.startswith(".temp ")]
        if len(places) != 1:
            pytest.fail(f"the model header of {corner.name} has {len(places)} .temp lines")
        models[places[0]] = f".temp {temp:g}"

    title, *body = deck.read_text().splitlines()
    lines = [title, *models, f".param vdd={corner.vdd:g}", f'.include "{NETLIST}"', *body]
    return run_ngspice(lines, deck.name, folder, corner.name, TIMEOUT_S)


def bench_delays(path):
    """Code-0 mean delay (ps) and speed-up (%) from the bias deck's delay file."""
    try:
        delays = bias_post.read(path)
    except bias_post.SweepError as error:
        pytest.fail(str(error))
    speedup, _ = bias_post.figures(delays)
    return {"mean_ps": sum(delays[0]) / 2, "speedup_pct": speedup}


def ring_frequencies(log, where):
    """Stage delay (ps) and speed-up (%) from the ring deck's codes 0 and 7."""
    try:
        found = measures(log, ["freq_b0_ghz", "freq_b7_ghz"])
    except SpiceError as error:
        pytest.fail(f"{where}: {error}")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        pytest.fail(f"{where}: ring frequencies {found} are not all above 0")
    low, high = found["freq_b0_ghz"], found["freq_b7_ghz"]
    return {"stage_ps": 1e3 / (2 * STAGES * low), "speedup_pct": 100 * (high / low - 1)}


def bench_currents(path):
    try:
        return junction_post.read(path)
    except junction_post.SweepError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def known():
    try:
        found = corners(CONFIG)
    except CharacterisationError as error:
        pytest.fail(str(error))
    missing = [name for name in (*CORNERS, HOT, *[f"tt_b{code}" for code in CODES])
               if name not in found]
    if missing:
        pytest.fail(f"{CONFIG.name} has no corner {missing[0]}")
    return found


@pytest.fixture(scope="module")
def runs(known, tmp_path_factory):
    """Bias and ring decks at tt_b0 and ss_b0, the junction deck at 125 C."""
    root = tmp_path_factory.mktemp("bias_figures")

    def bias(name):
        folder = root / f"bias_{name}"
        simulate(BIAS, known[name], folder)
        return bench_delays(folder / bias_post.FILE)

    def ring(name):
        log = simulate(RING, known[name], root / f"ring_{name}")
        return ring_frequencies(log, f"{RING.name} at {name}")

    def junction():
        folder = root / "junction"
        simulate(JUNCTION, known[HOT], folder, temp=HOT_C)
        return bench_currents(folder / junction_post.FILE)

    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {("bias", name): pool.submit(bias, name) for name in CORNERS}
        jobs.update({("ring", name): pool.submit(ring, name) for name in CORNERS})
        jobs["junction"] = pool.submit(junction)
        found = {key: job.result() for key, job in jobs.items()}
    print(f"\nbias, ring and junction decks: {time.perf_counter() - start:.1f} s")
    return found


def agrees(figure, reference, band):
    """True where figure / reference is within band of 1."""
    return reference != 0 and abs(figure / reference - 1) <= band


# -----------------------------------------------------------------------------
#  Speed-up and delay against the ring
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_speedup_against_ring(runs, name):
    bench, ring = runs["bias", name]["speedup_pct"], runs["ring", name]["speedup_pct"]
    print(f"\n{name} speed-up code 0 to 7: bias bench {bench:.3f} %, FO4 ring {ring:.3f} %, "
          f"ratio {bench / ring:.4f}")
    assert agrees(bench, ring, SPEEDUP_BAND), \
        f"{name}: bench speed-up {bench:.3f} % against the ring's {ring:.3f} %"


@pytest.mark.parametrize("name", CORNERS)
def test_code0_delay_against_ring(runs, name):
    bench, ring = runs["bias", name]["mean_ps"], runs["ring", name]["stage_ps"]
    print(f"\n{name} code-0 delay: bias bench mean {bench:.2f} ps, ring 1/(2Nf) {ring:.2f} ps, "
          f"ratio {bench / ring:.4f}")
    assert agrees(bench, ring, DELAY_BAND), \
        f"{name}: bench mean {bench:.2f} ps against the ring's stage delay {ring:.2f} ps"


# -----------------------------------------------------------------------------
#  Junction current by hand
# -----------------------------------------------------------------------------

def devices():
    """Each MOSFET of the extracted cell as its model, terminals and sizes."""
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run signoff extract first")
    found = []
    for line in NETLIST.read_text().splitlines():
        if not line.startswith(("X", "x")) or "mos" not in line:
            continue
        match = DEVICE.match(line)
        if not match:
            pytest.fail(f"{NETLIST.name}: device line not read: {line}")
        *terminals, model, parameters = match.groups()
        sizes = {key: number(value) for key, value in re.findall(r"(\w+)=(\S+)", parameters)}
        missing = {"w", "as", "ad", "ps", "pd"} - set(sizes)
        if missing:
            pytest.fail(f"{NETLIST.name}: {line.split()[0]} gives no {' '.join(sorted(missing))}")
        found.append((model, dict(zip("dgsb", terminals)), sizes))
    if sorted(model for model, _, _ in found) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        pytest.fail(f"{NETLIST.name}: not one sg13_lv_nmos and one sg13_lv_pmos")
    return found


def card_of(model, sizes, process):
    """The device's PSP card, held to the junction switches the hand figure follows."""
    card = kit_model(model.replace("sg13_", "sg13g2_") + "_psp", process,
                     {"pre_layout": sizes.get("pre_layout", 1), "ng": 1})
    switches = {"swjuncap": 3, "swjunasym": 0, "swjunexp": 0, "wvaro": 0}
    changed = {key: card(key) for key, value in switches.items() if card(key) != value}
    if changed:
        pytest.fail(f"{model}: the hand figure assumes {switches}, the card has {changed}")
    return card


def junction_current(card, temp, voltage, sizes):
    """Ideal and SRH current of one JUNCAP2 junction by part, in A.

    The voltage is forward positive, and sizes holds the bottom area (m2)
    and the STI and gate edges (m).
    """
    reference, device = KELVIN + card("trj"), KELVIN + temp
    phi_ref, phi = BOLTZMANN / CHARGE * reference, BOLTZMANN / CHARGE * device

    def bandgap(part, kelvin):
        return card(f"phig{part}") - 7.02e-4 * kelvin ** 2 / (1108 + kelvin)

    # temperature factor, built-in voltage and zero-bias depletion width
    factor, built_in, width = {}, {}, {}
    for part in PARTS:
        factor[part] = (device / reference) ** 1.5 * math.exp(
            0.5 * (bandgap(part, reference) / phi_ref - bandgap(part, device) / phi))
        raw = card(f"vbir{part}") * device / reference - 2 * phi * math.log(factor[part])
        built_in[part] = raw + phi * math.log(1 + math.exp((VBI_LOW - raw) / phi))
        depth = 1.0 if part == "bot" else card(f"xjun{part}")
        width[part] = depth * EPSILON_SI / card(f"cjor{part}")

    # SRH voltage limits, shared by the three parts
    root = math.exp(0.5 * voltage / phi)
    if voltage > 0:
        psi = 2 * phi * math.log(2 + 1 / root + math.sqrt((1 / root + 1) * (1 / root + 3)))
    else:
        psi = -voltage + 2 * phi * math.log(2 * root + 1 + math.sqrt((1 + root) * (1 + 3 * root)))
    limit = min(built_in.values()) - psi
    clamped = 0.5 * (voltage + limit - math.sqrt((voltage - limit) ** 2 + 4 * phi ** 2))

    parts = {}
    for part in PARTS:
        grading = card(f"p{part}")
        ideal = card(f"idsatr{part}") * factor[part] ** 2 * (math.exp(voltage / phi) - 1)
        span = built_in[part] - clamped
        step = 1 - math.sqrt(1 - psi / span)
        share = step
        if grading != 0.5:
            share += (step ** 2 * math.log(step) / (1 - step) + step) * (1 - 2 * grading)
        depletion = width[part] * (span / card(f"vbir{part}")) ** grading
        srh = card(f"csrh{part}") * factor[part] * (root - 1) * depletion * share
        parts[part] = {"ideal": ideal * sizes[part], "srh": srh * sizes[part]}
    return parts


def well_currents(corner, temp):
    """N-well and p-well current by hand with the input low, in A, by source.

    The n-well current flows into the VBP source and the p-well current out
    of the VBN source, as in the junction bench.
    """
    # input low, so Y sits at VDD
    levels = {"VDD": corner.vdd, "VSS": 0.0, **corner.bias, "A": 0.0, "Y": corner.vdd}
    wells = {"sg13_lv_pmos": ("nwell", "VBP", 1), "sg13_lv_nmos": ("pwell", "VBN", -1)}
    found = {well: {"ideal": 0.0, "srh": 0.0} for well in ("nwell", "pwell")}
    for model, terminals, sizes in devices():
        well, body, sign = wells[model]
        if terminals["b"] != body:
            pytest.fail(f"{NETLIST.name}: {model} body on {terminals['b']}, not {body}")
        card = card_of(model, sizes, corner.process)

        # SWJUNCAP 3 splits PS into an STI edge PS - WE and a gate edge WE
        gate_edge = sizes["w"] - 2 * card("wot")
        for side in ("s", "d"):
            area, perimeter = sizes[f"a{side}"], sizes[f"p{side}"]
            voltage = sign * (levels[terminals[side]] - levels[body])
            junction = junction_current(card, temp, voltage, {
                "bot": area, "sti": perimeter - gate_edge, "gat": gate_edge})
            for part in junction.values():
                for kind, value in part.items():
                    found[well][kind] += value

    across = corner.bias["VBP"] - corner.bias["VBN"]
    found["nwell"]["gmin"] = -GMIN * (WELL_SHUNTS * across + SUBSTRATE_SHUNTS * corner.bias["VBP"])
    found["pwell"]["gmin"] = -GMIN * WELL_SHUNTS * across
    return found


# The hand figure is JUNCAP2's ideal and SRH current of the four source and
# drain junctions, from the kit's model card and the extracted AS, AD, PS, PD
# and W, plus ngspice's gmin across the isolbox diodes. It leaves out:
#   - the isolbox diodes' own current; a run of the isolbox alone with gmin
#     at 1e-15 S gave -7.8 pA n-well and -0.14 pA p-well current at code 7
#   - JUNCAP2's trap-assisted and band-to-band terms and its breakdown factor,
#     which a run of the full equations put below 0.2 % of each well current
#   - gate, GIDL and impact-ionisation currents into the bodies, below 0.1 pA
#     in an operating point of each device at code 7
# At these forward voltages the ideal law alone gives at most 4 % of the
# n-well current, because the gate-edge SRH term of the PMOS dominates. At
# code 4 gmin carries more of the p-well current than the NMOS does, so the
# bench's p-well figure there is set by the simulator's shunts.
@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("well", ["nwell", "pwell"])
def test_junction_current_by_hand(runs, known, code, well):
    corner = known[f"tt_b{code}"]
    if (corner.process, corner.vdd) != (known[HOT].process, known[HOT].vdd):
        pytest.fail(f"{corner.name} and {HOT} differ in process or supply")
    hand = well_currents(corner, HOT_C)[well]
    bench = runs["junction"][code, 0][0 if well == "nwell" else 1]
    total = sum(hand.values()) * 1e9
    print(f"\n{well} code {code} input low, tt {corner.vdd:.2f} V {HOT_C} C: bench {bench:.5f} nA, "
          f"hand {total:.5f} nA (ideal {hand['ideal'] * 1e9:.5f}, SRH {hand['srh'] * 1e9:.5f}, "
          f"gmin {hand['gmin'] * 1e9:.5f}), ratio {bench / total:.4f}")
    assert agrees(bench, total, JUNCTION_BAND), \
        f"{well} code {code}: bench {bench:.5f} nA against {total:.5f} nA by hand"


# -----------------------------------------------------------------------------
#  Bands against a doubled, halved or flipped figure
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [SPEEDUP_BAND, DELAY_BAND, JUNCTION_BAND])
def test_band_edges(band):
    for side in (1, -1):
        assert agrees(100 * (1 + side * band * 0.999), 100, band)
        assert not agrees(100 * (1 + side * band * 1.001), 100, band)
    assert not agrees(1, 0, band)


# A slowdown read as a speed-up turns the figure's sign, so it is the -1 case.
@pytest.mark.parametrize("band", [SPEEDUP_BAND, DELAY_BAND, JUNCTION_BAND])
@pytest.mark.parametrize("scale", [2, 0.5, -1])
def test_band_rejects_scaled_figure(band, scale):
    for ratio in (1 - band, 1, 1 + band):
        assert not agrees(100 * scale * ratio, 100, band)


# -----------------------------------------------------------------------------
#  Failures of the runs
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(known, tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "icvara_inv_1.spice")
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        simulate(RING, known["tt_b0"], tmp_path / "run")
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        devices()


def test_missing_ngspice_fails(known, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on the PATH"):
        simulate(RING, known["tt_b0"], tmp_path / "run")


@pytest.mark.parametrize("case", ["bias_figure_failed_measure.sp", "bias_figure_error.sp"])
def test_ngspice_failure_fails(known, tmp_path, case):
    with pytest.raises(pytest.fail.Exception, match="ngspice failed"):
        simulate(CASES / case, known["tt_b0"], tmp_path / "run")


@pytest.mark.parametrize("case", ["bias_figure_no_code7.out", "bias_figure_garbled.out",
                                  "bias_figure_zero_frequency.out"])
def test_ring_log_without_frequencies_fails(case):
    with pytest.raises(pytest.fail.Exception):
        ring_frequencies((CASES / case).read_text(), case)


@pytest.mark.parametrize("reader, case", [
    (bench_delays, "bias_garbled.txt"),
    (bench_delays, "bias_failed_measure.txt"),
    (bench_currents, "junction_garbled.txt"),
    (bench_currents, "junction_failed_measure.txt"),
])
def test_garbled_bench_output_fails(reader, case):
    with pytest.raises(pytest.fail.Exception):
        reader(CASES / case)
