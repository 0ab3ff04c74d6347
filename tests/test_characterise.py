# =============================================================================
#  test_characterise.py : characteriser, Liberty writer and reader, Verilog models
# =============================================================================

import copy
import difflib
import itertools
import re
import shutil
import subprocess
import sys
import time

import pytest

from icvara import characterise, liberty, verilog
from icvara.characterise import ArcCase, CharacterisationError, Corner
from icvara.liberty import LOAD_PF, SLEW_NS, LibertyError

from conftest import CASES, ROOT

CELL     = "icvara_inv_1"
CONFIG   = ROOT / "signoff" / "icvara.toml"
LIB      = ROOT / "lib" / "icvara_tt_1p20V_25C_b3.lib"
MODEL    = ROOT / "cells" / "icvara_inv_1.v"
NETLIST  = ROOT / "build" / "extracted" / "icvara_inv_1.spice"
VDD      = 1.2
GRID     = [(i, j) for i in range(len(SLEW_NS)) for j in range(len(LOAD_PF))]
TABLES   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
            "rise_power", "fall_power")
FALLING  = ArcCase("Y", "A", {}, False)          # an inverter: A rises, Y falls
RISING   = ArcCase("Y", "A", {}, True)           # a buffer: A rises, Y rises
WANTED   = characterise.arc_names()


def cli(module, *arguments):
    """Run a module's command line from the repository root."""
    result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def measures(case=FALLING, vdd=VDD):
    """Plausible values of every wanted measure of one table, each delay and slew its own."""
    after_first = vdd if case.rising_output else 0.0
    found = {}
    for name in WANTED:
        i, j, kind = re.fullmatch(r"p(\d)_(\d)_(\w+)", name).groups()
        point = 10 * int(i) + int(j)
        found[name] = {"d1": (100 + point) * 1e-12, "d2": (200 + point) * 1e-12,
                       "s1": (300 + point) * 1e-12, "s2": (400 + point) * 1e-12,
                       "e1": 4e-14, "e2": 3e-14, "q1": 2.4e-15, "q2": -3.6e-15,
                       "v1": after_first, "v2": vdd - after_first}[kind]
    return found


def tables_of(found, case=FALLING):
    """arc_tables of one case, 0.1 nW drawn in every input state."""
    return characterise.arc_tables(found, case, VDD, lambda levels: 1e-10, "A_Y")


def log(found, tail=""):
    """ngspice's printout of the measures, as run.log holds it."""
    lines = [f"{name:<20}=  {value:.6e}" for name, value in found.items()]
    return "\n".join(["No. of Data Rows : 1130", *lines, tail, "ngspice-45 done"]) + "\n"


def read(text):
    return characterise.read_measures(text, WANTED, "A_Y")


# -----------------------------------------------------------------------------
#  Measures of one table
# -----------------------------------------------------------------------------

def test_full_log_reads_every_measure():
    found = read(log(measures()))
    assert set(found) == set(WANTED)
    assert found["p1_1_d1"] == pytest.approx(111e-12)
    assert found["p6_6_v2"] == pytest.approx(VDD)


@pytest.mark.parametrize("extra", ["p7_0_d1", "p0_7_s2"])
def test_point_past_the_grid_fails(extra):
    with pytest.raises(CharacterisationError) as error:
        read(log(measures(), tail=f"{extra:<20}=  1.000000e-10"))
    assert f"A_Y: {extra} lies past the 7 by 7 grid" in str(error.value)


def test_missing_point_fails():
    found = measures()
    del found["p6_6_v2"]
    with pytest.raises(CharacterisationError) as error:
        read(log(found))
    assert f"A_Y: measure failed (no value for p6_6_v2); 1 of {len(WANTED)} values missing" \
        in str(error.value)


@pytest.mark.parametrize("value", ["1.2.3e-11", "nan", "-nan(ind)", "inf", "1.2e-11s"])
def test_garbled_measure_fails(value):
    found = measures()
    del found["p0_0_d1"]
    with pytest.raises(CharacterisationError) as error:
        read(log(found, tail=f"p0_0_d1             =  {value}"))
    assert f"A_Y: p0_0_d1 printed '{value}', not a number" in str(error.value)


def test_measure_out_of_interval_fails():
    found = measures()
    del found["p0_0_d1"]
    with pytest.raises(CharacterisationError) as error:
        read(log(found, tail=(CASES / "char_failed_measure.txt").read_text()))
    assert "A_Y: ngspice reported 'Error: measure  p0_0_d1  when(WHEN) : out of interval'" \
        in str(error.value)


@pytest.mark.parametrize("keep_value", [False, True])
def test_failed_measure_without_error_line_fails(keep_value):
    found = measures()
    if not keep_value:
        del found["p0_0_d1"]
    with pytest.raises(CharacterisationError) as error:
        read(log(found, tail=(CASES / "char_failed_quiet.txt").read_text()))
    assert "A_Y: measure failed (meas tran p0_0_d1 trig v(a) val=0.6 rise=1 " \
           "targ v(y) val=0.6 fall=1 failed!)" in str(error.value)


# -----------------------------------------------------------------------------
#  Tables of one arc case
# -----------------------------------------------------------------------------

# supplies' power with A low and with A high, large enough to move every energy
STATIC_W = {0: 1e-6, 1: 4e-6}


def settle_s(i, j):
    """Window after each edge: the ramp, 0.4 ns, and 60 kohm on the load and 5 fF."""
    return (SLEW_NS[i] / 0.6 + 0.4 + 60 * (LOAD_PF[j] + 0.005)) * 1e-9


@pytest.mark.parametrize("case, edges, energies", [
    (FALLING, {"d1": "cell_fall", "d2": "cell_rise", "s1": "fall_transition",
               "s2": "rise_transition"}, {"e1": "fall_power", "e2": "rise_power"}),
    (RISING,  {"d1": "cell_rise", "d2": "cell_fall", "s1": "rise_transition",
               "s2": "fall_transition"}, {"e1": "rise_power", "e2": "fall_power"}),
])
def test_first_edge_follows_the_output(case, edges, energies):
    found = measures(case)
    tables, charge = characterise.arc_tables(found, case, VDD,
                                             lambda levels: STATIC_W[levels["A"]], "A_Y")
    for i, j in GRID:
        for kind, name in edges.items():
            assert tables[name][i][j] == pytest.approx(found[f"p{i}_{j}_{kind}"] * 1e9)

        # A is high after the first edge and low after the second
        held = {"e1": STATIC_W[1], "e2": STATIC_W[0]}
        for kind, name in energies.items():
            energy = found[f"p{i}_{j}_{kind}"] - held[kind] * settle_s(i, j)
            if name == "rise_power":
                energy -= LOAD_PF[j] * 1e-12 * VDD ** 2
            assert tables[name][i][j] == pytest.approx(energy * 1e12, rel=1e-9), (name, i, j)
    assert charge == {"rise": pytest.approx(0.002), "fall": pytest.approx(0.003)}


@pytest.mark.parametrize("case, kind, level", [
    (FALLING, "v1", 0.02 * VDD),                 # low after the fall
    (FALLING, "v2", 0.98 * VDD),                 # short of VDD after the rise
    (RISING,  "v1", 0.98 * VDD),
    (RISING,  "v2", 0.02 * VDD),
])
def test_output_not_settled_fails(case, kind, level):
    found = measures(case)
    found[f"p3_4_{kind}"] = level
    with pytest.raises(CharacterisationError) as error:
        tables_of(found, case)
    assert "A_Y: output not settled at slew 0.3294 ns, load 0.108 pF" in str(error.value)


@pytest.mark.parametrize("case, kind, level", [
    (FALLING, "v1", 0.009 * VDD),
    (FALLING, "v2", VDD - 0.009 * VDD),
    (RISING,  "v1", VDD - 0.009 * VDD),
    (RISING,  "v2", 0.009 * VDD),
    (FALLING, "v1", 0.01 * VDD),                 # exactly the limit, from the VSS rail
    (RISING,  "v2", 0.01 * VDD),
])
def test_output_within_the_limit_passes(case, kind, level):
    found = measures(case)
    found[f"p3_4_{kind}"] = level
    tables_of(found, case)


@pytest.mark.parametrize("case, kind, level", [
    (FALLING, "v1", 0.01001 * VDD),
    (FALLING, "v2", VDD - 0.01001 * VDD),
    (RISING,  "v1", VDD - 0.01001 * VDD),
    (RISING,  "v2", 0.01001 * VDD),
])
def test_output_just_past_the_limit_fails(case, kind, level):
    found = measures(case)
    found[f"p3_4_{kind}"] = level
    with pytest.raises(CharacterisationError) as error:
        tables_of(found, case)
    assert "A_Y: output not settled at slew 0.3294 ns, load 0.108 pF" in str(error.value)


def test_output_exactly_the_limit_below_vdd_passes():
    found = measures(FALLING)
    found["p3_4_v2"] = VDD - 0.01 * VDD
    tables_of(found)


def test_delay_not_positive_fails():
    found = measures()
    found["p2_5_d2"] = -1e-12
    with pytest.raises(CharacterisationError) as error:
        tables_of(found)
    assert "A_Y: cell_rise holds a value that is not positive" in str(error.value)


@pytest.mark.parametrize("kind, name", [
    ("d1", "cell_fall"),
    ("d2", "cell_rise"),
    ("s1", "fall_transition"),
    ("s2", "rise_transition"),
])
def test_delay_or_slew_of_zero_fails(kind, name):
    found = measures()
    found[f"p0_0_{kind}"] = 0.0
    with pytest.raises(CharacterisationError) as error:
        tables_of(found)
    assert f"A_Y: {name} holds a value that is not positive" in str(error.value)


# -----------------------------------------------------------------------------
#  Leakage and pin capacitance of a cell
# -----------------------------------------------------------------------------

TT_B3 = Corner("tt_b3", "tt", 1.2, 25, "typ", "typ", 3, {})
INV_LEF = ROOT / "lef" / f"{CELL}.lef"


def leakage_measures(inputs, watts):
    """Leakage deck values, the given power in every state unless named."""
    states = ["".join(levels) for levels in itertools.product("01", repeat=len(inputs))]
    return {f"{kind}_{state}": watts.get(state, 1e-10) for kind in ("leak", "static")
            for state in states}


@pytest.mark.parametrize("state, watts", [("0", 0.0), ("1", 0.0), ("0", -1e-13), ("1", -1e-13)])
def test_leakage_not_positive_fails(state, watts):
    case = ArcCase("Y", "A", {}, False)
    results = {"leakage": leakage_measures(["A"], {state: watts}), case: measures(case)}
    with pytest.raises(CharacterisationError) as error:
        characterise.assemble(CELL, TT_B3, INV_LEF, ["A"], results)
    assert f"{CELL} at tt_b3: leakage {watts * 1e12:.3g} pW is not positive" in str(error.value)


def test_leakage_just_above_zero_passes():
    case = ArcCase("Y", "A", {}, False)
    results = {"leakage": leakage_measures(["A"], {"0": 1e-18}), case: measures(case)}
    cell = characterise.assemble(CELL, TT_B3, INV_LEF, ["A"], results)
    assert cell.leakage == {"!A": pytest.approx(1e-6), "A": pytest.approx(100.0)}
    assert cell.area == pytest.approx(1.44 * 7.56)


# charge at the capacitance point of each side state, rise and fall in pF
SIDE_CHARGE = {"A_Y_B0": (0.002, 0.004), "A_Y_B1": (0.003, 0.001),
               "B_Y_A0": (0.005, 0.002), "B_Y_A1": (0.001, 0.006)}


@pytest.mark.parametrize("reverse", [False, True])
def test_pin_capacitance_is_the_largest_side_state(reverse, tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.FUNCTIONS, "made_up_xor2", {"Y": "A^B"})
    lef = tmp_path / "made_up_xor2.lef"
    lef.write_text("MACRO made_up_xor2\n  SIZE 2.880 BY 7.560 ;\nEND made_up_xor2\n")
    cases = characterise.arc_cases("A^B", "Y", ["A", "B"])
    assert [case.label for case in cases] == list(SIDE_CHARGE)
    if reverse:
        cases.reverse()
    results = {"leakage": leakage_measures(["A", "B"], {})}
    for case in cases:
        found = measures(case)
        rise, fall = SIDE_CHARGE[case.label]
        found["p1_1_q1"], found["p1_1_q2"] = rise * VDD * 1e-12, -fall * VDD * 1e-12
        results[case] = found
    cell = characterise.assemble("made_up_xor2", TT_B3, lef, ["A", "B"], results)
    pins = {pin.name: pin for pin in cell.pins}
    assert (pins["A"].rise_capacitance, pins["A"].fall_capacitance) == \
        (pytest.approx(0.003), pytest.approx(0.004))
    assert (pins["B"].rise_capacitance, pins["B"].fall_capacitance) == \
        (pytest.approx(0.005), pytest.approx(0.006))


def test_input_switching_no_output_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.FUNCTIONS, "made_up_inv_b", {"Y": "!A"})
    results = {"leakage": leakage_measures(["A", "B"], {})}
    for case in characterise.arc_cases("!A", "Y", ["A", "B"]):
        results[case] = measures(case)
    with pytest.raises(CharacterisationError) as error:
        characterise.assemble("made_up_inv_b", TT_B3, INV_LEF, ["A", "B"], results)
    assert "made_up_inv_b: input B switches no output" in str(error.value)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacterisationError) as error:
        characterise.area(tmp_path / "nowhere.lef", CELL)
    assert f"no LEF {tmp_path / 'nowhere.lef'} for {CELL}" in str(error.value)


@pytest.mark.parametrize("case", ["char_no_size.lef", "char_size_garbled.lef"])
def test_lef_without_a_size_line_fails(case):
    with pytest.raises(CharacterisationError) as error:
        characterise.area(CASES / case, CELL)
    assert f"{CASES / case} has no SIZE line" in str(error.value)


# -----------------------------------------------------------------------------
#  Slowest side state, point by point
# -----------------------------------------------------------------------------

def flat(tag, rise, fall, points):
    """A case's tables: delays rise and fall but at the given points, slews and
    energies marked with the case's tag (tag.1 rise transition ... tag.4 fall power)."""
    tables = {"cell_rise":       [[rise] * 7 for _ in range(7)],
              "cell_fall":       [[fall] * 7 for _ in range(7)],
              "rise_transition": [[tag + 0.1] * 7 for _ in range(7)],
              "fall_transition": [[tag + 0.2] * 7 for _ in range(7)],
              "rise_power":      [[tag + 0.3] * 7 for _ in range(7)],
              "fall_power":      [[tag + 0.4] * 7 for _ in range(7)]}
    for (i, j), (point_rise, point_fall) in points.items():
        tables["cell_rise"][i][j] = point_rise
        tables["cell_fall"][i][j] = point_fall
    return tables


# B is slower everywhere but at (2, 3), where A is slower to rise, and at (4, 1),
# where A is slower to fall
SIDE_A = flat(1, 0.1, 0.1, {(2, 3): (0.5, 0.3), (4, 1): (0.3, 0.7)})
SIDE_B = flat(2, 0.2, 0.2, {(2, 3): (0.4, 0.6), (4, 1): (0.6, 0.4)})
SLOWER = {(2, 3): {"rise": "A", "fall": "B"}, (4, 1): {"rise": "B", "fall": "A"}}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_takes_the_slower_side_state(order):
    cases = {"A": SIDE_A, "B": SIDE_B}
    given = {f"A_Y_B{label}": copy.deepcopy(cases[label]) for label in order}
    result = characterise.worst(given)
    for name in TABLES:
        edge = "rise" if "rise" in name else "fall"
        for i, j in GRID:
            label = SLOWER.get((i, j), {"rise": "B", "fall": "B"})[edge]
            assert result[name][i][j] == cases[label][name][i][j], (name, i, j, order)
    assert result["cell_rise"][2][3] == 0.5 and result["rise_transition"][2][3] == 1.1
    assert result["cell_fall"][2][3] == 0.6 and result["fall_power"][2][3] == 2.4
    assert given == {f"A_Y_B{label}": cases[label] for label in order}


# -----------------------------------------------------------------------------
#  Netlists, corners and the command line
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError) as error:
        characterise.ports(tmp_path / "nowhere.spice", CELL)
    assert f"no netlist {tmp_path / 'nowhere.spice'} for {CELL}" in str(error.value)


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt icvara_buf_1 A Y VDD VSS VBP VBN\n.ends\n")
    with pytest.raises(CharacterisationError) as error:
        characterise.ports(netlist, CELL)
    assert f"{netlist} holds no .subckt {CELL}" in str(error.value)


def test_cli_missing_netlist_fails(tmp_path):
    code, _, message = cli("icvara.characterise", CELL, "--corner", "tt_b3",
                           "--extracted", tmp_path / "{cell}.spice",
                           "--out", tmp_path / "lib", "--work", tmp_path / "work")
    assert code == 1
    assert f"characterise: no netlist {tmp_path / (CELL + '.spice')} for {CELL}" in message
    assert not (tmp_path / "lib").exists()


def test_cli_unknown_corner_fails(tmp_path):
    code, _, message = cli("icvara.characterise", CELL, "--corner", "tt_b9",
                           "--out", tmp_path / "lib", "--work", tmp_path / "work")
    assert code == 1
    assert "characterise: no corner tt_b9 in signoff/icvara.toml" in message
    assert not (tmp_path / "lib").exists()


def test_corner_names():
    corner = Corner("tt_b3", "tt", 1.2, 25, "typ", "typ", 3, {})
    assert corner.library == "icvara_tt_1p20V_25C_b3"
    cold = Corner("tt_cold_b3", "tt", 1.2, -40, "typ", "typ", 3, {})
    assert cold.library == "icvara_tt_1p20V_m40C_b3"
    hot = Corner("ss_b7", "ss", 1.08, 125, "wcs", "wcs", 7, {})
    assert hot.library == "icvara_ss_1p08V_125C_b7"


def test_configured_corner_bias():
    corner = characterise.corners(CONFIG)["tt_b3"]
    assert corner.library == LIB.stem
    assert corner.voltages == {"VDD": 1.2, "VSS": 0.0,
                               "VBP": pytest.approx(1.2 * 30 / 33),
                               "VBN": pytest.approx(1.2 * 3 / 33)}


def test_one_deck_per_side_state_and_one_leakage_deck(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setitem(characterise.FUNCTIONS, "made_up_nand2", {"Y": "!(A&B)"})
    netlist = tmp_path / "made_up_nand2.spice"
    netlist.write_text(".subckt made_up_nand2 A B Y VDD VSS VBP VBN\n.ends\n")
    corner = characterise.corners(CONFIG)["tt_b3"]
    work, inputs = characterise.tasks("made_up_nand2", netlist, corner, tmp_path / "work")
    assert inputs == ["A", "B"]
    assert [name if name == "leakage" else name.label for name, *_ in work] == \
        ["leakage", "A_Y_B1", "B_Y_A1"]
    assert [folder.name for _, folder, _, _ in work] == ["leakage", "A_Y_B1", "B_Y_A1"]
    assert [name for name in work[0][3] if name.startswith("leak_")] == \
        ["leak_00", "leak_01", "leak_10", "leak_11"]
    deck = work[1][2].splitlines()
    assert f"vvbp VBP 0 {1.2 * 30 / 33:.6g}" in deck
    assert f"vvbn VBN 0 {1.2 * 3 / 33:.6g}" in deck
    assert "vsideb B 0 1.2" in deck
    assert len([line for line in deck if line.startswith("tran ")]) == 49


@pytest.fixture
def stub_ngspice(tmp_path, monkeypatch):
    """An ngspice on the PATH that runs the given shell lines, and a kit with a .spiceinit."""
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    tools = tmp_path / "bin"
    tools.mkdir()

    def place(script):
        path = tools / "ngspice"
        path.write_text(f"#!/bin/sh\n{script}\n")
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
        return tmp_path / "run"
    return place


def test_ngspice_exiting_non_zero_fails(stub_ngspice):
    folder = stub_ngspice("echo 'stub ngspice gave up'\nexit 3")
    with pytest.raises(CharacterisationError) as error:
        characterise.run("* stub deck\n.end\n", folder)
    assert f"ngspice exited 3; see {folder}/run.log" in str(error.value)
    assert "stub ngspice gave up" in (folder / "run.log").read_text()


def test_hung_ngspice_times_out(stub_ngspice, monkeypatch):
    folder = stub_ngspice("exec sleep 30")
    monkeypatch.setattr(characterise, "TIMEOUT_S", 0.5)
    start = time.perf_counter()
    with pytest.raises(CharacterisationError) as error:
        characterise.run("* stub deck\n.end\n", folder)
    assert f"ngspice on {folder}/run.sp did not finish within the time-out of 0.5 s" \
        in str(error.value)
    assert time.perf_counter() - start < 10


def test_ngspice_not_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match="ngspice is not on the PATH"):
        characterise.run("* no deck\n.end\n", tmp_path / "run")


def test_missing_kit_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    models = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    with pytest.raises(CharacterisationError) as error:
        characterise.header(TT_B3)
    assert f"no ihp-sg13g2 models under PDK_ROOT ({models})" in str(error.value)
    code, _, message = cli("icvara.characterise", CELL, "--corner", "tt_b3",
                           "--out", tmp_path / "lib", "--work", tmp_path / "work")
    assert code == 1
    assert f"characterise: no ihp-sg13g2 models under PDK_ROOT ({models})" in message
    assert not (tmp_path / "lib").exists()


# -----------------------------------------------------------------------------
#  Logic
# -----------------------------------------------------------------------------

def arcs(function, inputs):
    return [(case.related, case.side, case.rising_output)
            for case in characterise.arc_cases(function, "Y", inputs)]


def test_inverter_logic():
    assert characterise.logic("!A", {"A": 0}) is True
    assert characterise.logic("!A", {"A": 1}) is False
    assert arcs("!A", ["A"]) == [("A", {}, False)]
    assert characterise.sense(characterise.arc_cases("!A", "Y", ["A"])) == "negative_unate"


def test_nand2_one_side_state_per_input():
    assert [characterise.logic("!(A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] \
        == [True, True, True, False]
    cases = characterise.arc_cases("!(A&B)", "Y", ["A", "B"])
    assert arcs("!(A&B)", ["A", "B"]) == [("A", {"B": 1}, False), ("B", {"A": 1}, False)]
    assert [case.label for case in cases] == ["A_Y_B1", "B_Y_A1"]
    assert characterise.sense(cases) == "negative_unate"


def test_xor_two_side_states_per_input():
    assert [characterise.logic("(A^B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] \
        == [False, True, True, False]
    assert arcs("(A^B)", ["A", "B"]) == [("A", {"B": 0}, True), ("A", {"B": 1}, False),
                                         ("B", {"A": 0}, True), ("B", {"A": 1}, False)]
    assert characterise.sense(characterise.arc_cases("(A^B)", "Y", ["A", "B"])) == "non_unate"


@pytest.mark.parametrize("function", ["A&B", "A*B", "A|B", "A+B"])
def test_and_or_are_positive_unate(function):
    assert characterise.sense(characterise.arc_cases(function, "Y", ["A", "B"])) \
        == "positive_unate"


def test_function_naming_unknown_pin_fails():
    with pytest.raises(CharacterisationError) as error:
        characterise.arc_cases("!(A&C)", "Y", ["A", "B"])
    assert "function '!(A&C)' names unknown pins ['C']" in str(error.value)


def test_three_input_xor():
    assert characterise.logic("A^B^C", {"A": 1, "B": 0, "C": 1}) is False
    assert len(characterise.arc_cases("A^B^C", "Y", ["A", "B", "C"])) == 12


def test_xor_of_inverted_inputs():
    assert characterise.logic("!A^!B", {"A": 1, "B": 0}) is True


# -----------------------------------------------------------------------------
#  Bias expressions
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("expression, volts", [
    ("vdd*(1 - code/33)", 1.2 * 26 / 33),        # 0.945454... V
    ("vdd*code/33",       1.2 * 7 / 33),         # 0.254545... V
])
def test_bias_expression(expression, volts):
    assert characterise.evaluate(expression, {"vdd": 1.2, "code": 7}) == pytest.approx(volts)


@pytest.mark.parametrize("expression, says", [
    ('__import__("os")', "is not plain arithmetic"),
    ("vdd**2",           "is not plain arithmetic"),
    ("vdd*(1 - code",    "does not parse"),
])
def test_bias_expression_refused(expression, says):
    with pytest.raises(CharacterisationError) as error:
        characterise.evaluate(expression, {"vdd": 1.2, "code": 7})
    assert f"bias expression '{expression}' {says}" in str(error.value)


def test_bias_expression_dividing_by_code_zero_fails():
    with pytest.raises(CharacterisationError, match="divides by zero"):
        characterise.evaluate("vdd/code", {"vdd": 1.2, "code": 0})


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "nokit.toml"
    config.write_text('include = "signoff/nokit.limits.toml"\n[library\n')
    with pytest.raises(CharacterisationError, match="nokit.toml"):
        characterise.corners(config)


# -----------------------------------------------------------------------------
#  Liberty writer and reader
# -----------------------------------------------------------------------------

def grid(offset, rows=7, columns=7):
    return [[offset + 10 * i + j for j in range(columns)] for i in range(rows)]


def made_up(tables=None):
    """A library of one made-up cell, each table's values its own."""
    tables = tables or {name: grid(100 * number) for number, name in enumerate(TABLES, 1)}
    pins = [liberty.Pin("A", "input", rise_capacitance=0.002, fall_capacitance=0.004),
            liberty.Pin("Y", "output", function="!A",
                        arcs=[liberty.Arc("A", "negative_unate", tables)])]
    cell = liberty.Cell("made_up_inv", 3.5, pins, {"!A": 10.0, "A": 30.0})
    return liberty.Library("made_up_tt", 1.2, 25,
                           {"VDD": 1.2, "VSS": 0.0, "VBP": 1.1, "VBN": 0.1}, [cell])


def test_liberty_round_trip(tmp_path):
    path = tmp_path / "made_up_tt.lib"
    liberty.write(made_up(), path)
    top = liberty.parse(path.read_text())
    assert (top.kind, top.arguments) == ("library", ["made_up_tt"])
    assert top.attributes["input_threshold_pct_rise"] == "50"
    assert top.attributes["input_threshold_pct_fall"] == "50"
    assert top.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert top.attributes["slew_upper_threshold_pct_fall"] == "80"
    assert top.attributes["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"], ["VBP", "1.1"],
                                             ["VBN", "0.1"]]

    cell = top.find("cell", "made_up_inv")[0]
    assert cell.attributes["area"] == "3.5"
    assert cell.attributes["cell_leakage_power"] == "20"
    assert {group.arguments[0]: group.attributes["pg_type"] for group in cell.find("pg_pin")} \
        == {"VDD": "primary_power", "VSS": "primary_ground", "VBP": "nwell", "VBN": "pwell"}
    assert cell.find("pin", "A")[0].attributes["capacitance"] == "0.003"

    output = cell.find("pin", "Y")[0]
    timing = output.find("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert liberty.values(timing.find("cell_rise")[0]) == grid(100)
    assert liberty.values(timing.find("cell_fall")[0])[1][1] == 311
    assert liberty.values(timing.find("fall_transition")[0])[6][0] == 460
    power = output.find("internal_power")[0]
    assert liberty.values(power.find("rise_power")[0])[2][5] == 525
    assert liberty.values(power.find("fall_power")[0])[6][6] == 666


@pytest.mark.parametrize("rows, columns", [(7, 8), (8, 7)])
def test_write_refuses_a_table_off_the_grid(tmp_path, rows, columns):
    tables = {name: grid(0) for name in TABLES}
    tables["cell_fall"] = grid(0, rows, columns)
    with pytest.raises(LibertyError) as error:
        liberty.write(made_up(tables), tmp_path / "made_up_tt.lib")
    assert "table cell_fall is not 7 by 7" in str(error.value)


def test_parse_refuses_unbalanced_brace():
    with pytest.raises(LibertyError) as error:
        liberty.parse("library (x) {\n  time_unit : \"1ns\";\n}\n}\n")
    assert "line 4: unbalanced brace" in str(error.value)


def test_parse_refuses_a_file_ending_inside_a_group(tmp_path):
    with pytest.raises(LibertyError) as error:
        liberty.parse("library (x) {\n  cell (y) {\n    area : 1;\n")
    assert "the file ends inside a group" in str(error.value)
    path = tmp_path / "made_up_tt.lib"
    liberty.write(made_up(), path)
    cut = "\n".join(path.read_text().splitlines()[:-3]) + "\n"
    with pytest.raises(LibertyError) as error:
        liberty.parse(cut)
    assert "the file ends inside a group" in str(error.value)


# -----------------------------------------------------------------------------
#  Verilog models
# -----------------------------------------------------------------------------

def committed_point(table):
    """icvara_inv_1's table value at [1][1] of the committed file, read with a regex."""
    text = LIB.read_text()
    text = text[text.index(f"cell ({CELL})"):]
    block = re.search(table + r" \(\w+\) \{.*?values \((.*?)\);", text, re.S).group(1)
    rows = re.findall(r'"([^"]*)"', block)
    assert len(rows) == 7
    return float(rows[1].split(",")[1])


def test_specify_delays_from_the_committed_liberty():
    rise, fall = committed_point("cell_rise"), committed_point("cell_fall")
    assert rise != fall
    lines = verilog.model(CELL, LIB).splitlines()
    assert [line for line in lines if "=>" in line] == \
        [f"        (A => Y) = ({rise:.4f}, {fall:.4f});"]


def test_committed_model_is_fresh(tmp_path):
    assert verilog.main([CELL, "--lib", str(LIB), "--out", str(tmp_path)]) == 0
    assert (tmp_path / f"{CELL}.v").read_bytes() == MODEL.read_bytes()


def test_liberty_without_the_cell_fails(tmp_path, capsys):
    lib = CASES / "char_other_cell.lib"
    with pytest.raises(LibertyError) as error:
        verilog.model(CELL, lib)
    assert f"the Liberty file holds no cell {CELL}" in str(error.value)
    assert verilog.main([CELL, "--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert f"verilog: the Liberty file holds no cell {CELL}" in capsys.readouterr().err
    assert not (tmp_path / f"{CELL}.v").exists()


def test_cell_without_cell_fall_fails(tmp_path):
    committed = LIB.read_text()
    text, count = re.subn(r"\n +cell_fall \(\w+\) \{.*?\n +\}(?=\n)", "", committed,
                          flags=re.S)
    assert count == committed.count("cell_fall (") and "cell_fall" not in text
    lib = tmp_path / LIB.name
    lib.write_text(text)
    with pytest.raises(LibertyError) as error:
        verilog.model(CELL, lib)
    assert f"{CELL} A to Y has no cell_fall" in str(error.value)


# -----------------------------------------------------------------------------
#  ngspice: the committed Liberty is the characteriser's output
# -----------------------------------------------------------------------------

def test_committed_liberty_is_the_characterisers_output(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    # the file holds every logic cell and the Vbb cells, so each is
    # characterised again
    cells = [*characterise.FUNCTIONS, *characterise.LADDER_ENDS]
    if not all((NETLIST.parent / f"{cell}.spice").is_file() for cell in cells):
        if shutil.which("signoff") is None:
            pytest.fail(f"a netlist in {NETLIST.parent} is missing and signoff is not on the "
                        f"PATH to extract it")
        subprocess.run(["signoff", "extract", "signoff/icvara.toml", *cells], cwd=ROOT,
                       check=True)
    code, _, message = cli("icvara.characterise", *cells, "--corner", "tt_b3",
                           "--jobs", 2, "--out", tmp_path / "lib", "--work", tmp_path / "work")
    if code != 0:
        pytest.fail(f"the characteriser failed: {message}")
    written = tmp_path / "lib" / LIB.name
    difference = difflib.unified_diff(LIB.read_text().splitlines(),
                                      written.read_text().splitlines(),
                                      "committed", "written", n=0, lineterm="")
    assert written.read_bytes() == LIB.read_bytes(), "\n".join(difference)
