# =============================================================================
#  test_characterise_figures.py : Liberty power and pin capacitance against own decks
# =============================================================================

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from icvara import liberty
from icvara.characterise import corners, evaluate, header
from icvara.liberty import LOAD_PF, SLEW_NS
from icvara.spice import measures

from conftest import ROOT

CELL       = "icvara_inv_1"
KIT        = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS     = KIT / "libs.tech" / "ngspice" / "models"
NETLIST    = ROOT / "build" / "extracted" / f"{CELL}.spice"
CONFIG     = ROOT / "signoff" / "icvara.toml"
POINT      = (1, 1)                 # slew and load index of the pin and energy checks
SLEW_SHARE = 0.6                    # 20 to 80 % of a straight ramp
CURRENT_A  = 1e-6
HOLD_NS    = 0.2
SETTLE_NS  = 5.0
EPSILON_0  = 8.8541878e-12
STATES     = {"!A": 0, "A": 1}
KINDS      = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
DEVICE     = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
CAPACITOR  = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUFFIX     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
ERROR      = re.compile(r"^\s*(error\b|fatal\b)|failed!|no such vector|simulation\(s\) aborted|"
                        r"timestep too small|unable to open|undefined parameter", re.I)

# Both pin capacitance methods count the same gate charge and agree to 0.16 %
# at tt_b3. Charge counted over the input ramp only gave a ratio of 0.81.
PIN_TOLERANCE = 0.005

# The single-device sum differs from the cell only by the output's offset from
# its rail, and agrees to within 0.001 %. VBN left out of the power moved the
# ss_b7 figures by 0.7 and 0.9 %.
LEAKAGE_RANGE = (0.999, 1.001)

# The output-rising edge draws about 4 fJ and the falling one about -0.5 fJ,
# and the two methods agree to 0.0064 fJ. VBN left out of the power moved
# fall_power by 0.026 fJ.
ENERGY_TOLERANCE_FJ = 0.02

# The hand figure leaves out the pmos gate charge and the crowbar current and
# takes the overlaps at their flat-band value, so it is held to a wide band.
HAND_RANGE = (0.7, 1.4)


# -----------------------------------------------------------------------------
#  Netlist, Liberty and kit
# -----------------------------------------------------------------------------

def number(text):
    """A SPICE number with an optional scale letter (0.3808p, 1.12u)."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        pytest.fail(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@pytest.fixture(scope="module")
def netlist():
    """Ports, devices and wiring capacitors of the extracted inverter."""
    if not MODELS.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under PDK_ROOT ({KIT})")
    if not NETLIST.is_file():
        if shutil.which("signoff") is None:
            pytest.fail(f"signoff is not on the PATH, so {NETLIST} can't be extracted")
        result = subprocess.run(["signoff", "extract", "signoff/icvara.toml", CELL], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or not NETLIST.is_file():
            pytest.fail(f"signoff extract failed:\n{result.stdout}{result.stderr}")

    ports, devices, capacitors = None, {}, []
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [CELL]:
            ports = words[2:]
        elif words[0][0] in "Xx":
            match = DEVICE.match(line)
            if not match:
                pytest.fail(f"{NETLIST}: device line not read: {line}")
            *terminals, model, parameters = match.groups()
            if model in devices:
                pytest.fail(f"{NETLIST}: a second {model}, so single-device leakage does not apply")
            devices[model] = (dict(zip("dgsb", terminals)), parameters)
        elif words[0][0] in "Cc":
            match = CAPACITOR.match(line)
            if not match:
                pytest.fail(f"{NETLIST}: capacitor line not read: {line}")
            capacitors.append((match.group(1), match.group(2), number(match.group(3))))
    if ports is None or set(devices) != set(KINDS):
        pytest.fail(f"{NETLIST}: no .subckt {CELL} or not one nmos and one pmos")
    return {"ports": ports, "devices": devices, "capacitors": capacitors}


def cell_group(corner):
    path = ROOT / "lib" / f"{corner.library}.lib"
    if not path.is_file():
        pytest.fail(f"no committed Liberty {path}")
    found = liberty.parse(path.read_text()).find("cell", CELL)
    if not found:
        pytest.fail(f"{path} holds no cell {CELL}")
    return found[0]


def leakage_of(corner):
    """Liberty leakage power by state, in pW."""
    values = {group.attributes.get("when"): float(group.attributes["value"])
              for group in cell_group(corner).find("leakage_power")}
    if set(values) != set(STATES):
        pytest.fail(f"{corner.library}: leakage states {sorted(values)}, not {sorted(STATES)}")
    return values


def energy_of(corner, table):
    """One point of an internal power table of Y related to A, in fJ."""
    for group in cell_group(corner).find("pin", "Y")[0].find("internal_power"):
        if group.attributes.get("related_pin") == "A":
            return liberty.values(group.find(table)[0])[POINT[0]][POINT[1]] * 1e3
    pytest.fail(f"{corner.library}: no internal_power of Y related to A")


@pytest.fixture(scope="module")
def corner_set():
    return corners(CONFIG)


def simulate(title, corner, body, folder):
    """A deck on the characteriser's model header, one thread, own folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title}", *header(corner), *body, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed on {title} (exit {result.returncode}): {errors[:3]}; "
                    f"see {folder}")
    print(f"\n{title}: {time.perf_counter() - start:.1f} s")
    return log


def cell_lines(netlist, corner):
    vdd = corner.vdd
    return [f".include {NETLIST}",
            f"xdut {' '.join(netlist['ports'])} {CELL}",
            f"vvdd VDD 0 {vdd:.9g}", "vvss VSS 0 0",
            f"vvbp VBP 0 {corner.bias['VBP']:.9g}", f"vvbn VBN 0 {corner.bias['VBN']:.9g}"]


# -----------------------------------------------------------------------------
#  Model header and bias of the own decks
# -----------------------------------------------------------------------------

# ss is 1.08 V and 125 C on the wcs resistors and capacitors, and code 7 puts
# VBP at 1.08 * 26/33 V and VBN at 1.08 * 7/33 V
LOCKED = {
    "tt_b3": {"library": "icvara_tt_1p20V_25C_b3", "vdd": 1.2, "temp": 25, "code": 3,
              "VBP": 1.0909090909, "VBN": 0.1090909091,
              "lines": [".lib MODELS/cornerMOSlv.lib mos_tt",
                        ".lib MODELS/cornerMOShv.lib mos_tt",
                        ".lib MODELS/cornerRES.lib res_typ",
                        ".lib MODELS/cornerCAP.lib cap_typ",
                        ".lib MODELS/cornerHBT.lib hbt_typ",
                        ".lib MODELS/cornerDIO.lib dio_tt",
                        ".temp 25"]},
    "ss_b7": {"library": "icvara_ss_1p08V_125C_b7", "vdd": 1.08, "temp": 125, "code": 7,
              "VBP": 0.8509090909, "VBN": 0.2290909091,
              "lines": [".lib MODELS/cornerMOSlv.lib mos_ss",
                        ".lib MODELS/cornerMOShv.lib mos_ss",
                        ".lib MODELS/cornerRES.lib res_wcs",
                        ".lib MODELS/cornerCAP.lib cap_wcs",
                        ".lib MODELS/cornerHBT.lib hbt_typ",
                        ".lib MODELS/cornerDIO.lib dio_ss",
                        ".temp 125"]},
}


@pytest.mark.parametrize("name", ["tt_b3", "ss_b7"])
def test_header_and_bias_of_the_locked_corner(name, corner_set):
    if not MODELS.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under PDK_ROOT ({KIT})")
    locked = LOCKED[name]
    corner = corner_set[name]
    assert (corner.library, corner.vdd, corner.temp, corner.code) == \
        (locked["library"], locked["vdd"], locked["temp"], locked["code"])
    assert corner.voltages == {"VDD": locked["vdd"], "VSS": 0.0,
                               "VBP": pytest.approx(locked["VBP"], abs=1e-10),
                               "VBN": pytest.approx(locked["VBN"], abs=1e-10)}
    lines = header(corner)
    assert lines == [line.replace("MODELS", str(MODELS)) for line in locked["lines"]]

    # each named section is one the kit's file holds
    for line in locked["lines"][:-1]:
        _, path, section = line.split()
        text = (MODELS / path.split("/")[1]).read_text()
        assert re.search(rf"^\.LIB\s+{section}\s*$", text, re.M | re.I), line


# -----------------------------------------------------------------------------
#  Pin capacitance from a constant current
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pin_charge(netlist, corner_set, tmp_path_factory):
    """Pin A capacitance each way from the time 1 uA takes across the swing (pF)."""
    corner = corner_set["tt_b3"]
    vdd = corner.vdd
    times = {}
    for edge, start, current, crossing in (("rise", 0.0, CURRENT_A, f"v(a)={vdd:.9g} rise=1"),
                                           ("fall", vdd, -CURRENT_A, "v(a)=0 fall=1")):
        body = [*cell_lines(netlist, corner),
                f"iin 0 A pwl(0 0 1p {current:.6g})",
                f"cload Y 0 {LOAD_PF[POINT[1]]:.6g}p",
                f".ic v(a)={start:.9g}",
                ".control", "set num_threads=1",
                "tran 2p 8n",
                f"meas tran swing_time when {crossing}",
                "quit", ".endc"]
        log = simulate(f"{CELL} pin A {edge} from {current * 1e6:+g} uA at {corner.name}",
                       corner, body, tmp_path_factory.mktemp(f"pin_{edge}"))
        # the current source ramps up over 1 ps, so half of that carries no charge
        times[edge] = measures(log, ["swing_time"])["swing_time"] - 0.5e-12
    return {edge: CURRENT_A * seconds / vdd * 1e12 for edge, seconds in times.items()}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_from_current(edge, pin_charge, corner_set):
    corner = corner_set["tt_b3"]
    pin = cell_group(corner).find("pin", "A")[0]
    committed = float(pin.attributes[f"{edge}_capacitance"])
    own = pin_charge[edge]
    print(f"A {edge}_capacitance at {corner.name}: Liberty {committed * 1e3:.4f} fF, "
          f"constant current {own * 1e3:.4f} fF, ratio {committed / own:.4f}")
    assert abs(committed / own - 1) <= PIN_TOLERANCE


# -----------------------------------------------------------------------------
#  Leakage from single devices
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def single_devices(netlist, corner_set, tmp_path_factory):
    """Power of each device alone, in each input state, by corner (pW)."""
    found = {}
    for name in ("tt_b3", "ss_b7"):
        corner = corner_set[name]
        rails = {"VDD": corner.vdd, "VSS": 0.0, **corner.bias}
        body, tags = [], []
        for state, high in STATES.items():
            nodes = {**rails, "A": corner.vdd * high, "Y": corner.vdd * (1 - high)}
            for model, (terminals, parameters) in netlist["devices"].items():
                tag = f"s{high}{KINDS[model]}"
                body.append(f"x{tag} {' '.join(tag + side for side in 'dgsb')} "
                            f"{model} {parameters}")
                body += [f"v{tag}{side} {tag}{side} 0 {nodes[terminals[side]]:.9g}"
                         for side in "dgsb"]
                tags.append(tag)
        body += [".control", "set num_threads=1", "op"]
        for tag in tags:
            terms = " + ".join(f"v({tag}{side})*i(v{tag}{side})" for side in "dgsb")
            body += [f"let p_{tag} = -({terms})", f"echo p_{tag} = $&p_{tag}"]
        body += ["quit", ".endc"]
        log = simulate(f"{CELL} devices alone at {name}", corner, body,
                       tmp_path_factory.mktemp(f"devices_{name}"))
        power = measures(log, [f"p_{tag}" for tag in tags])
        found[name] = {state: {kind: power[f"p_s{high}{kind}"] * 1e12 for kind in KINDS.values()}
                       for state, high in STATES.items()}
    return found


@pytest.mark.parametrize("name", ["tt_b3", "ss_b7"])
def test_leakage_larger_state(name, single_devices, corner_set):
    committed = leakage_of(corner_set[name])
    own = {state: sum(parts.values()) for state, parts in single_devices[name].items()}
    print(f"{name} larger leakage: Liberty {max(committed, key=committed.get)}, "
          f"single devices {max(own, key=own.get)}")
    assert max(committed, key=committed.get) == max(own, key=own.get)


@pytest.mark.parametrize("name, state", [
    ("tt_b3", "!A"),
    ("tt_b3", "A"),
    ("ss_b7", "!A"),
    ("ss_b7", "A"),
])
def test_leakage_from_single_devices(name, state, single_devices, corner_set):
    committed = leakage_of(corner_set[name])[state]
    parts = single_devices[name][state]
    off = "n" if state == "!A" else "p"
    on = "p" if off == "n" else "n"
    own = parts[off] + parts[on]
    print(f"{name} leakage when {state}: Liberty {committed:.2f} pW, off {off}mos "
          f"{parts[off]:.2f} pW + on {on}mos {parts[on]:.2f} pW = {own:.2f} pW, "
          f"ratio {committed / own:.6f}")
    assert LEAKAGE_RANGE[0] <= committed / own <= LEAKAGE_RANGE[1]


# -----------------------------------------------------------------------------
#  Internal energy from one edge per run
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def single_edges(netlist, corner_set, tmp_path_factory):
    """Internal energy of each output edge at the table point (fJ)."""
    corner = corner_set["tt_b3"]
    vdd = corner.vdd
    ramp = SLEW_NS[POINT[0]] / SLEW_SHARE
    load = LOAD_PF[POINT[1]]
    stop = HOLD_NS + SETTLE_NS
    runs = {}
    for edge, start, end in (("rise", vdd, 0.0), ("fall", 0.0, vdd)):
        body = [*cell_lines(netlist, corner),
                f"vin A 0 pwl(0 {start:.9g} {HOLD_NS}n {start:.9g} "
                f"{HOLD_NS + ramp:.6g}n {end:.9g})",
                f"cload Y 0 {load:.6g}p",
                ".control", "set num_threads=1",
                f"tran 1p {stop:.6g}n",
                "let power = -(v(vdd)*i(vvdd) + v(vbp)*i(vvbp) + v(vbn)*i(vvbn))",
                f"meas tran edge_energy integ power from={HOLD_NS}n to={stop:.6g}n",
                f"meas tran held_power find power at={HOLD_NS / 2}n",
                f"meas tran final_level find v(y) at={stop:.6g}n",
                "quit", ".endc"]
        log = simulate(f"{CELL} one output {edge} at {corner.name}", corner, body,
                       tmp_path_factory.mktemp(f"edge_{edge}"))
        runs[edge] = measures(log, ["edge_energy", "held_power", "final_level"])
        settled = vdd if edge == "rise" else 0.0
        if abs(runs[edge]["final_level"] - settled) > 0.01 * vdd:
            pytest.fail(f"output {edge} has not settled after {SETTLE_NS} ns")

    # each run ends in the state the other one holds before its edge
    window = SETTLE_NS * 1e-9
    energy = {"rise": runs["rise"]["edge_energy"] - runs["fall"]["held_power"] * window
              - load * 1e-12 * vdd ** 2,
              "fall": runs["fall"]["edge_energy"] - runs["rise"]["held_power"] * window}
    return {edge: value * 1e15 for edge, value in energy.items()}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_one_edge(edge, single_edges, corner_set):
    corner = corner_set["tt_b3"]
    committed = energy_of(corner, f"{edge}_power")
    own = single_edges[edge]
    print(f"{edge}_power at slew {SLEW_NS[POINT[0]]} ns, load {LOAD_PF[POINT[1]]} pF, "
          f"{corner.name}: Liberty {committed:.4f} fJ, one edge {own:.4f} fJ, "
          f"difference {committed - own:+.4f} fJ, ratio {committed / own:.3f}")
    assert abs(committed - own) <= ENERGY_TOLERANCE_FJ


# -----------------------------------------------------------------------------
#  Rising edge by hand
# -----------------------------------------------------------------------------

def kit_model(name, process, extra):
    """Parameters of one PSP model card, evaluated at a process corner."""
    corner_file = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", corner_file, re.M | re.S)
    if not section:
        pytest.fail(f"cornerMOSlv.lib has no section mos_{process}")
    names = {key: float(value) for key, value in
             re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.M)}
    names.update(extra)

    card, inside = [], False
    for line in (MODELS / "sg13g2_moslv_parm.lib").read_text().splitlines():
        if re.match(rf"\.model\s+{name}\s", line):
            inside = True
        elif inside and not line.startswith("+"):
            break
        if inside:
            card.append(line)
    if not card:
        pytest.fail(f"sg13g2_moslv_parm.lib has no model {name}")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", " ".join(card[1:]))
    return lambda key: evaluate(dict(pairs)[key].strip("'"), names)


def junction_charge(capacitance, built_in, grading, forward):
    """Depletion charge of one JUNCAP2 component at a forward voltage."""
    return capacitance * built_in / (1 - grading) * (1 - (1 - forward / built_in) ** (1 - grading))


def test_rising_energy_by_hand(netlist, corner_set):
    corner = corner_set["tt_b3"]
    vdd = corner.vdd
    levels = {"VDD": vdd, "VSS": 0.0, **corner.bias}
    committed = energy_of(corner, "rise_power")

    # extracted wiring on Y, the A to Y coupling again for its double swing
    wiring = sum(value for first, second, value in netlist["capacitors"] if "Y" in (first, second))
    coupling = sum(value for first, second, value in netlist["capacitors"]
                   if {first, second} == {"A", "Y"})

    # drain junction and gate-drain overlap of each device, from its model card
    junction, overlap = 0.0, 0.0
    for model, (terminals, parameters) in netlist["devices"].items():
        given = {key: number(value) for key, value in re.findall(r"(\w+)=(\S+)", parameters)}
        card = kit_model(f"sg13g2_lv_{KINDS[model]}mos_psp", corner.process,
                         {"pre_layout": given.get("pre_layout", 1), "ng": 1})
        # PD is taken whole as the STI edge and W as the gate edge, which can
        # count the gate edge twice, so the junction figure is an upper bound
        sign = 1 if KINDS[model] == "p" else -1
        body = levels[terminals["b"]]
        swing = [sign * (level - body) for level in (0.0, vdd)]
        for kind, size in (("bot", given["ad"]), ("sti", given["pd"]), ("gat", given["w"])):
            parts = (card(f"cjor{kind}") * size, card(f"vbir{kind}"), card(f"p{kind}"))
            junction += abs(junction_charge(*parts, swing[1]) -
                            junction_charge(*parts, swing[0])) / vdd
        overlap += (EPSILON_0 * card("epsroxo") / card("toxovo") * card("lov") * given["w"]
                    + card("cfrw") * given["w"] / 1e-6)

    hand = (wiring + junction + coupling + 2 * overlap) * vdd ** 2 * 1e15
    print(f"rise_power by hand at {corner.name}: Y wiring {wiring * 1e15:.3f} fF, drain "
          f"junctions {junction * 1e15:.3f} fF, A-Y again {coupling * 1e15:.3f} fF, overlaps "
          f"twice {2 * overlap * 1e15:.3f} fF; {hand:.3f} fJ against Liberty {committed:.4f} fJ, "
          f"ratio {committed / hand:.3f}")
    assert HAND_RANGE[0] <= committed / hand <= HAND_RANGE[1]
