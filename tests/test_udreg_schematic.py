# =============================================================================
#  test_udreg_schematic.py : register bit schematic against its Verilog model
# =============================================================================

import re
import shutil
import subprocess

import pytest

from icvara.characterise import corners, header

from conftest import CASES, ROOT, run_ngspice

CONFIG    = ROOT / "signoff" / "icvara.toml"
SCHEMATIC = ROOT / "cells" / "icvara_udreg_1.cdl"
MODEL     = ROOT / "cells" / "icvara_udreg_1.v"
VECTORS   = CASES / "udreg_vectors.txt"
INPUTS    = ("CLK", "UP", "DN", "PREV", "NEXT", "RN", "SN")
PORTS     = "CLK UP DN PREV NEXT RN SN Q QN VDD VSS VBP VBN"
STEP_NS   = 2.0
EDGE_PS   = 50
RAIL      = 0.10                    # an output within 10 % of a rail has settled
TIMEOUT_S = 300                     # ends a hung run; a walk takes about 10 s

CORNERS   = ("tt_b0", "ss_b0")

# Clocks above the bias ring block's fastest ring (1.56 GHz at tt and
# 0.96 GHz at ss, code 7), where the divider runs
DIVIDER_GHZ = {"tt_b0": 1.7, "ss_b0": 1.06}


# -----------------------------------------------------------------------------
#  Vectors and expected outputs
# -----------------------------------------------------------------------------

def read_vectors(path):
    """Input levels after each vector; inputs start low, and a vector
    changes only the inputs it names."""
    levels = dict.fromkeys(INPUTS, 0)
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        for word in words:
            pin, equals, level = word.partition("=")
            if pin not in INPUTS or not equals or level not in ("0", "1"):
                raise ValueError(f"{path.name}:{number}: '{word}' is no input level")
            levels[pin] = int(level)
        if words:
            steps.append(dict(levels))
    if not steps:
        raise ValueError(f"{path.name}: no vectors")
    return steps


def expected(steps, folder):
    """Q and QN after each step, from the Verilog model in Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on the PATH")
    lines = ["`timescale 1ns / 1ps", "module walk;",
             f"    reg {', '.join(f'{pin} = 0' for pin in INPUTS)};", "    wire Q, QN;",
             "    icvara_udreg_1 dut (" + ", ".join(f".{pin}({pin})" for pin in INPUTS + ("Q", "QN"))
             + ");", "    initial begin", "        #1;"]
    for levels in steps:
        assigned = " ".join(f"{pin} = {levels[pin]};" for pin in INPUTS)
        lines += [f"        {assigned}", "        #1 $display(\"%b %b\", Q, QN);"]
    lines += ["    end", "endmodule"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "walk.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", "walk.vvp", "walk.v", str(MODEL)], cwd=folder, check=True)
    output = subprocess.run(["vvp", "-n", "walk.vvp"], cwd=folder, check=True,
                            capture_output=True, text=True).stdout
    found = re.findall(r"^([01]) ([01])$", output, re.M)
    if len(found) != len(steps):
        pytest.fail(f"the Verilog model gave {len(found)} of {len(steps)} steps")
    return [(int(q), int(qn)) for q, qn in found]


def level(volts, vdd):
    """1 or 0 for a settled output, None between the rails."""
    if volts > (1 - RAIL) * vdd:
        return 1
    if volts < RAIL * vdd:
        return 0
    return None


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------

def subcircuit(folder, cut=False):
    """The schematic as an ngspice subcircuit, the kit's devices called as X;
    with cut, the slave's feedback drains on a net of their own."""
    text = SCHEMATIC.read_text()
    if cut:
        text, count = re.subn(r"^(M[NP]22\s+)sb\b", r"\1sbcut", text, flags=re.M)
        assert count == 2
    path = folder / "udreg.sp"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return path


def head(corner, netlist):
    """Models, supplies and bias of a corner of the sign-off configuration."""
    return [*header(corner), f".include {netlist}", f".temp {corner.temp}",
            f"vsupply VDD 0 {corner.vdd}", "vground VSS 0 0",
            f"vnwell  VBP 0 {corner.bias['VBP']}", f"vpwell  VBN 0 {corner.bias['VBN']}"]


def walk(steps, name, folder, cut=False):
    """Q and QN in volts at the end of each step, and VDD."""
    corner = corners(CONFIG)[name]
    vdd = corner.vdd
    folder.mkdir(parents=True)
    netlist = subcircuit(folder, cut)
    folder = folder / "run"
    lines = [f"* icvara_udreg_1 schematic, vector walk at {name}", *head(corner, netlist)]
    for pin in INPUTS:
        points, previous = ["0 0"], 0
        for index, levels in enumerate(steps):
            start = (index + 1) * STEP_NS
            points.append(f"{start}n {previous * vdd} {start + EDGE_PS / 1000}n "
                          f"{levels[pin] * vdd}")
            previous = levels[pin]
        lines.append(f"v{pin.lower()} {pin} 0 pwl({' '.join(points)})")
    lines += [f"xdut {PORTS} icvara_udreg_1", ".control", "set num_threads=1",
              f"tran 10p {(len(steps) + 1) * STEP_NS + 0.1}n"]
    for index in range(len(steps)):
        at = (index + 2) * STEP_NS - 0.1
        lines += [f"meas tran q{index} find v(q) at={at}n",
                  f"meas tran qn{index} find v(qn) at={at}n"]
    lines += [".endc", ".end"]
    log = run_ngspice(lines, "walk.sp", folder, name, TIMEOUT_S)
    values = {name: float(value) for name, value in
              re.findall(r"^(qn?\d+)\s*=\s*(\S+)", log, re.M)}
    try:
        return [(values[f"q{index}"], values[f"qn{index}"]) for index in range(len(steps))], vdd
    except KeyError as missing:
        pytest.fail(f"the walk at {name} printed no {missing}; see {folder}")


def misses(steps, name, folder, cut=False):
    """Steps, counted from 1, whose outputs differ from the Verilog model."""
    wanted = expected(steps, folder / "model")
    found, vdd = walk(steps, name, folder / "walk", cut)
    return [index + 1 for index, ((q, qn), (want_q, want_qn)) in
            enumerate(zip(found, wanted)) if (level(q, vdd), level(qn, vdd)) != (want_q, want_qn)]


# -----------------------------------------------------------------------------
#  Schematic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_schematic_follows_the_model(name, tmp_path):
    assert misses(read_vectors(VECTORS), name, tmp_path) == []


# The slave latch loses its feedback: a set with CLK low no longer holds once
# SN rises (step 14), which the walk must show at both corners.
@pytest.mark.parametrize("name", CORNERS)
def test_storage_cut_fails_the_walk(name, tmp_path):
    found = misses(read_vectors(VECTORS), name, tmp_path, cut=True)
    assert found and found[0] == 14


@pytest.mark.parametrize("name", CORNERS)
def test_johnson_pair_divides_by_four(name, tmp_path):
    corner = corners(CONFIG)[name]
    vdd = corner.vdd
    period = 1 / DIVIDER_GHZ[name]
    netlist = subcircuit(tmp_path)
    lines = [f"* icvara_udreg_1 schematic, two-bit Johnson counter at {name}",
             *head(corner, netlist), f"vhigh HI 0 {vdd}", "vlow LO 0 0",
             f"vclock CLK 0 pulse(0 {vdd} 1n 40p 40p {period / 2 - 0.04}n {period}n)",
             "xfirst CLK HI LO q2n LO HI HI q1 q1n VDD VSS VBP VBN icvara_udreg_1",
             "xsecond CLK HI LO q1 LO HI HI q2 q2n VDD VSS VBP VBN icvara_udreg_1",
             "cfirst q1 0 3f", "csecond q2 0 5f",
             ".control", "set num_threads=1", f"tran 5p {1 + 16 * period}n",
             f"meas tran out_a when v(q2)={vdd / 2} rise=2",
             f"meas tran out_b when v(q2)={vdd / 2} rise=4",
             ".endc", ".end"]
    log = run_ngspice(lines, "johnson.sp", tmp_path / "run", name, TIMEOUT_S)
    found = dict(re.findall(r"^(out_[ab])\s*=\s*(\S+)", log, re.M))
    if len(found) != 2:
        pytest.fail(f"the counter at {name} printed {sorted(found)}, not both edges")
    ratio = (float(found["out_b"]) - float(found["out_a"])) / 2 / (period * 1e-9)
    assert ratio == pytest.approx(4, abs=0.004)


# -----------------------------------------------------------------------------
#  Vector reader and judge
# -----------------------------------------------------------------------------

def test_vectors_hold_levels_between_lines():
    steps = read_vectors(VECTORS)
    assert len(steps) == 36
    assert steps[0] == {**dict.fromkeys(INPUTS, 0), "SN": 1}
    assert steps[2] == {**dict.fromkeys(INPUTS, 0), "SN": 1, "RN": 1, "UP": 1, "PREV": 1}


@pytest.mark.parametrize("case, message", [
    ("udreg_vectors_garbled.txt", "udreg_vectors_garbled.txt:2: 'RN=2' is no input level"),
    ("udreg_vectors_unknown.txt", "udreg_vectors_unknown.txt:2: 'D=1' is no input level"),
    ("udreg_vectors_empty.txt",   "udreg_vectors_empty.txt: no vectors"),
])
def test_bad_vectors_fail(case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_vectors(CASES / case)


def test_missing_vectors_fail():
    with pytest.raises(FileNotFoundError):
        read_vectors(CASES / "udreg_vectors_none.txt")


@pytest.mark.parametrize("volts, want", [
    (1.081, 1), (1.079, None), (0.119, 0), (0.121, None), (0.6, None),
])
def test_level_just_past_each_rail_band(volts, want):
    assert level(volts, 1.20) == want
