# =============================================================================
#  test_isolation.py : island body check, result readers and kit runner
# =============================================================================

import shutil
import sys

import pytest

from icvara import isolation
from icvara.isolation import NetlistError, body_check, read_netlist

from conftest import CASES, ROOT

CELL = "icvara_island_array"
NMOS = "M${} VSS A{n} Y{n} {} sg13_lv_nmos L=0.13u W=0.74u\n"
PMOS = "M${} VDD A{n} Y{n} {} sg13_lv_pmos L=0.13u W=1.12u\n"


def netlist(tmp_path, nmos_bodies, pmos_bodies=()):
    """A flat extracted netlist with one MOSFET per body net given."""
    lines = [f".SUBCKT {CELL} VSS VDD\n"]
    for number, body in enumerate(nmos_bodies):
        lines.append(NMOS.format(number, body, n=number))
    for number, body in enumerate(pmos_bodies, len(nmos_bodies)):
        lines.append(PMOS.format(number, body, n=number))
    path = tmp_path / f"{CELL}_extracted.cir"
    path.write_text("".join(lines) + f".ENDS {CELL}\n")
    return path


def judged(path):
    return body_check(read_netlist(path, CELL))


# -----------------------------------------------------------------------------
#  Netlist reader and body check
# -----------------------------------------------------------------------------

def test_clean_netlist_passes():
    bodies = judged(CASES / "iso_clean.cir")
    assert bodies.failures == []
    assert dict(bodies.nmos) == {"VBN": 3}
    assert dict(bodies.pmos) == {"VBP": 2}


def test_counts_are_not_swapped(tmp_path):
    bodies = judged(netlist(tmp_path, ["VBN"], ["VBP", "VBP$1"]))
    assert dict(bodies.nmos) == {"VBN": 1}
    assert dict(bodies.pmos) == {"VBP": 1, "VBP$1": 1}
    assert bodies.failures == []


@pytest.mark.parametrize("case, failures", [
    ("iso_body_vss.cir",      ["1 NMOS body on VSS"]),
    ("iso_joined.cir",        ["2 NMOS bodies on VBN|VSS", "net VBN|VSS joins VBN and VSS"]),
    ("iso_split.cir",         ["2 NMOS bodies on VBN$1"]),
    ("iso_unknown_model.cir", ["MOSFET M$3 has model nokit_fet, neither NMOS nor PMOS"]),
])
def test_broken_island_fails(case, failures):
    assert judged(CASES / case).failures == failures


@pytest.mark.parametrize("case, message", [
    ("iso_empty.cir",        "iso_empty.cir: no MOSFET in the netlist"),
    ("iso_garbled.cir",      "iso_garbled.cir:6: cannot read 'this line is not SPICE'"),
    ("iso_short_mosfet.cir", "iso_short_mosfet.cir:4: MOSFET needs four nets and a model"),
    ("iso_missing.cir",      "iso_missing.cir: extracted netlist not found"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(NetlistError) as error:
        read_netlist(CASES / case, CELL)
    assert message in str(error.value)


@pytest.mark.parametrize("bodies, first", [
    (["VSS", "VSS", "VSS", "VBN$1", "VBN"], "3 NMOS bodies on VSS"),
    (["VSS", "VBN$1", "VBN$1", "VBN$1", "VBN"], "3 NMOS bodies on VBN$1"),
])
def test_most_stray_bodies_come_first(tmp_path, bodies, first):
    failures = judged(netlist(tmp_path, bodies)).failures
    assert failures[0] == first
    assert len(failures) == 2


def test_join_to_substrate_fails(tmp_path):
    failures = judged(netlist(tmp_path, ["VBN|VSS_SUB", "VBN|VSS_SUB"])).failures
    assert failures == ["2 NMOS bodies on VBN|VSS_SUB", "net VBN|VSS_SUB joins VBN and VSS_SUB"]


def test_copy_index_is_not_a_label():
    assert isolation.labels("VBN|VSS$2") == ["VBN", "VSS"]
    assert isolation.labels("VBN$1") == ["VBN"]


INVERTER = ".SUBCKT icvara_inv_1 VSS Y A BODY\nM$1 VSS A Y BODY sg13_lv_nmos\n.ENDS\n"
BUFFER = ".SUBCKT sg13g2_buf_1 VSS X A\nM$1 VSS A X VSS sg13_lv_nmos\n.ENDS\n"


def block(tmp_path, top_lines, extra=""):
    """A hierarchical extracted netlist, as the kit deck writes in deep mode."""
    path = tmp_path / "deep.cir"
    path.write_text(f".SUBCKT {CELL} VSS VBN VDD OUT\n{top_lines}.ENDS\n" + INVERTER + BUFFER + extra)
    return path


def test_hierarchical_netlist_flattens(tmp_path):
    path = block(tmp_path, "X$1 VSS \\$1 \\$2 VBN icvara_inv_1\nX$2 VSS OUT \\$1 sg13g2_buf_1\n")
    bodies = judged(path)
    assert bodies.failures == []
    assert bodies.nmos == {"VBN": 1} and bodies.kit == {"VSS": 1}


def test_island_nmos_on_vss_through_hierarchy_fails(tmp_path):
    bodies = judged(block(tmp_path, "X$1 VSS \\$1 \\$2 VSS icvara_inv_1\n"))
    assert bodies.failures == ["1 NMOS body on VSS"]


def test_kit_nmos_on_vbn_fails(tmp_path):
    bodies = judged(block(tmp_path, "X$2 VBN OUT \\$1 sg13g2_buf_1\n"))
    assert bodies.failures == ["1 kit NMOS body on VBN"]


def test_inner_net_keeps_its_instance(tmp_path):
    flat = read_netlist(block(tmp_path, "X$7 VSS \\$1 \\$2 inner icvara_inv_1\n"), CELL)
    assert flat.mosfets[0].nets == ["VSS", "\\$2", "\\$1", "inner"]
    assert flat.mosfets[0].name == "X$7/M$1"


def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not define"):
        read_netlist(block(tmp_path, "X$1 VSS A Y VBN icvara_nand2_1\n"), CELL)


def test_instance_with_wrong_net_count_fails(tmp_path):
    with pytest.raises(NetlistError, match="gives 3 nets to the 4 ports"):
        read_netlist(block(tmp_path, "X$1 VSS A VBN icvara_inv_1\n"), CELL)


def test_instance_loop_fails(tmp_path):
    loop = ".SUBCKT loop_a A\nX$1 A loop_b\n.ENDS\n.SUBCKT loop_b A\nX$1 A loop_a\n.ENDS\n"
    with pytest.raises(NetlistError, match="nest deeper"):
        read_netlist(block(tmp_path, "X$2 VSS loop_a\n", loop), CELL)


def test_wrong_top_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit icvara_inv_1"):
        read_netlist(CASES / "iso_clean.cir", "icvara_inv_1")


# -----------------------------------------------------------------------------
#  DRC database and LVS log
# -----------------------------------------------------------------------------

def lyrdb(folder, name, rules):
    items = "".join(f"  <item><category>'{rule}'</category><cell>{CELL}</cell></item>\n"
                    for rule in rules)
    (folder / name).write_text(f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
                               f" <categories/>\n <items>\n{items} </items>\n</report-database>\n")


@pytest.mark.parametrize("rules, ranking", [
    (["M2.d", "M2.d", "M2.d", "NW.b1"], [("M2.d", 3), ("NW.b1", 1)]),
    (["M2.d", "NW.b1", "NW.b1", "NW.b1"], [("NW.b1", 3), ("M2.d", 1)]),
])
def test_drc_counts_by_rule(tmp_path, rules, ranking):
    lyrdb(tmp_path, f"{CELL}_{CELL}_full.lyrdb", rules)
    assert isolation.ranked(isolation.drc_counts(tmp_path)) == ranking


def test_drc_reads_merged_database_only(tmp_path):
    lyrdb(tmp_path, f"{CELL}_{CELL}_full.lyrdb", [])
    lyrdb(tmp_path, f"{CELL}_{CELL}_main.lyrdb", ["M1.b"])
    assert sum(isolation.drc_counts(tmp_path).values()) == 0


@pytest.mark.parametrize("text, message", [
    (None,                          "wrote no result database"),
    ("<report-database><items>",    "unreadable result database"),
    ("<markers><items/></markers>", "not a KLayout result database"),
    ("<report-database><items><item><cell>c</cell></item></items></report-database>",
     "violation without a rule name"),
    ("<report-database><items><item><category>' '</category></item></items></report-database>",
     "violation without a rule name"),
])
def test_bad_drc_database_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / f"{CELL}_{CELL}_full.lyrdb").write_text(text)
    with pytest.raises(isolation.IsolationError, match=message):
        isolation.drc_counts(tmp_path)


@pytest.mark.parametrize("text, match", [
    ("INFO : Congratulations! Netlists match.\n", True),
    ("ERROR : Netlists don't match\n",            False),
])
def test_lvs_verdict(tmp_path, text, match):
    (tmp_path / f"{CELL}.log").write_text(text)
    assert isolation.lvs_verdict(tmp_path / f"{CELL}.log") is match


@pytest.mark.parametrize("text, message", [
    (None,                        "kit LVS wrote no log"),
    ("LVS Total Run time 3.2 s\n", "kit LVS log gives no verdict"),
])
def test_lvs_without_verdict_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / f"{CELL}.log").write_text(text)
    with pytest.raises(isolation.IsolationError, match=message):
        isolation.lvs_verdict(tmp_path / f"{CELL}.log")


@pytest.mark.parametrize("text", [
    "ERROR : Netlists don't match\nINFO : Congratulations! Netlists match.\n",
    "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n",
])
def test_lvs_with_both_verdicts_fails(tmp_path, text):
    (tmp_path / f"{CELL}.log").write_text(text)
    with pytest.raises(isolation.IsolationError, match="kit LVS log gives both verdicts"):
        isolation.lvs_verdict(tmp_path / f"{CELL}.log")


# -----------------------------------------------------------------------------
#  Runner
# -----------------------------------------------------------------------------

# Stands in for the kit's Python: writes what run_drc.py or run_lvs.py would
# write into its run_dir, and the environment it was given.
STUB = """#!{python}
import os, shutil, sys
from pathlib import Path
script = Path(sys.argv[1]).name
args = dict(a[2:].split("=", 1) for a in sys.argv[2:] if "=" in a)
folder = Path(args["run_dir"])
folder.mkdir(parents=True, exist_ok=True)
(folder / "env.txt").write_text(os.environ["PDK"] + " " + os.environ["OMP_NUM_THREADS"])
if script == "run_drc.py":
    (folder / "cell_cell_full.lyrdb").write_text("<report-database><items/></report-database>")
else:
    stem = Path(args["layout"]).name.split(".")[0]
    (folder / (stem + ".log")).write_text("INFO : Congratulations! Netlists match.")
    shutil.copy({netlist!r}, folder / (stem + "_extracted.cir"))
"""

# Appended to STUB: run_drc.py writes a database with these rules and exits 1.
DRC_EXIT = """
if script == "run_drc.py":
    items = "".join("<item><category>'%s'</category></item>" % rule for rule in {rules!r})
    (folder / "cell_cell_full.lyrdb").write_text(
        "<report-database><items>" + items + "</items></report-database>")
    sys.exit(1)
"""


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """A layout and schematic that exist, and a kit tree holding empty scripts."""
    gds = tmp_path / f"{CELL}.gds"
    gds.write_bytes(b"only its name is read")
    schematic = tmp_path / f"{CELL}.cdl"
    shutil.copy(ROOT / "cells" / "icvara_inv_1.cdl", schematic)
    tech = tmp_path / "pdk" / isolation.KIT / "libs.tech" / "klayout" / "tech"
    for tool in ("drc", "lvs"):
        (tech / tool).mkdir(parents=True)
        (tech / tool / f"run_{tool}.py").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return gds, schematic, tmp_path / "out"


def kit_python(tmp_path, monkeypatch, text):
    stub = tmp_path / "python_stub"
    stub.write_text(text)
    stub.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(stub))


def test_clean_run_passes(inputs, tmp_path, monkeypatch):
    gds, schematic, out = inputs
    kit_python(tmp_path, monkeypatch, STUB.format(python=sys.executable,
                                                  netlist=str(CASES / "iso_clean.cir")))
    assert isolation.main(["--gds", str(gds), "--cell", CELL, "--schematic", str(schematic),
                           "--out", str(out)]) == 0
    report = (out / "report.txt").read_text().splitlines()
    assert report[-1] == f"isolation PASS {CELL}"
    assert "  NMOS         3  VBN 3" in report
    assert (out / "drc" / "env.txt").read_text() == "ihp-sg13g2 1"
    assert (out / "lvs" / "env.txt").read_text() == "ihp-sg13g2 1"


@pytest.mark.parametrize("missing, message", [
    ("gds",       "layout"),
    ("schematic", "schematic"),
])
def test_missing_input_fails(inputs, missing, message):
    gds, schematic, out = inputs
    {"gds": gds, "schematic": schematic}[missing].unlink()
    result = isolation.check(gds, CELL, schematic, out)
    assert result.verdict().startswith(f"isolation FAIL {CELL}: {message} ")
    assert result.verdict().endswith("not found")


def test_missing_python_fails(inputs, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nopython"))
    gds, schematic, out = inputs
    result = isolation.check(gds, CELL, schematic, out)
    assert "Python for the kit scripts not found" in result.failures()[0]


def test_missing_kit_fails(inputs, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds, schematic, out = inputs
    result = isolation.check(gds, CELL, schematic, out)
    assert "run_drc.py: kit script not found" in result.failures()[0]


def test_crashed_tools_fail(inputs, tmp_path, monkeypatch):
    kit_python(tmp_path, monkeypatch, "#!/bin/sh\nexit 3\n")
    gds, schematic, out = inputs

    # clean results of an earlier run must not be read again
    (out / "drc").mkdir(parents=True)
    (out / "lvs").mkdir(parents=True)
    lyrdb(out / "drc", f"{CELL}_{CELL}_full.lyrdb", [])
    (out / "lvs" / f"{CELL}.log").write_text("INFO : Congratulations! Netlists match.\n")
    shutil.copy(CASES / "iso_clean.cir", out / "lvs" / f"{CELL}_extracted.cir")

    failures = isolation.check(gds, CELL, schematic, out).failures()
    assert "kit DRC wrote no result database" in failures[0]
    assert "kit LVS exited 3" in failures
    assert failures[-1].endswith("extracted netlist not found")


# run_drc.py exits 1 on violations, so exit 1 counts only with a clean database
@pytest.mark.parametrize("rules, failures", [
    ([],               ["kit DRC exited 1 with a clean database"]),
    (["M2.d", "M2.d"], ["2 DRC violations (M2.d 2)"]),
])
def test_drc_exit_one(inputs, tmp_path, monkeypatch, rules, failures):
    stub = STUB.format(python=sys.executable, netlist=str(CASES / "iso_clean.cir"))
    kit_python(tmp_path, monkeypatch, stub + DRC_EXIT.format(rules=rules))
    gds, schematic, out = inputs
    result = isolation.check(gds, CELL, schematic, out)
    assert f"DRC     run_drc.py {' '.join(isolation.DRC_FLAGS)}, exit 1" in \
        "\n".join(result.lines)
    assert result.failures() == failures


def test_command_line_fails_with_report(inputs):
    gds, schematic, out = inputs
    gds.unlink()
    assert isolation.main(["--gds", str(gds), "--cell", CELL, "--schematic", str(schematic),
                           "--out", str(out)]) == 1
    last = (out / "report.txt").read_text().splitlines()[-1]
    assert last == f"isolation FAIL {CELL}: layout {gds} not found"


def test_hung_tool_is_stopped(inputs, tmp_path, monkeypatch):
    kit_python(tmp_path, monkeypatch, "#!/bin/sh\nsleep 60\n")
    monkeypatch.setattr(isolation, "TIMEOUT", 1)
    gds, schematic, out = inputs
    failures = isolation.check(gds, CELL, schematic, out).failures()
    assert failures == ["run_drc.py still running after 1 s, stopped",
                        "run_lvs.py still running after 1 s, stopped"]


# -----------------------------------------------------------------------------
#  Cells written into the top circuit for the kit LVS
# -----------------------------------------------------------------------------

TWO_HALF = """.SUBCKT two_half A Y VDD VSS VBP VBN
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBN:B
MN0 Y A N1 VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 N1 A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
"""

TOP = """.SUBCKT top IN OUT VDD VSS VBP VBN
Xcell IN mid VDD VSS VBP VBN two_half
Xbuffer OUT mid VDD VSS sg13g2_buf_1
.ENDS
"""


def test_inline_writes_devices_into_the_top():
    cells = isolation.cdl_subckts(TWO_HALF, "two_half.cdl")
    lines = isolation.inline(TOP, cells, "top.cdl").splitlines()
    assert "Mcell_N0 mid IN cell_N1 VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1" in lines
    assert "Mcell_N1 cell_N1 IN VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1" in lines
    assert "Xbuffer OUT mid VDD VSS sg13g2_buf_1" in lines
    assert not [line for line in lines if line.startswith("Xcell")]


def test_inline_with_wrong_net_count_fails():
    cells = isolation.cdl_subckts(TWO_HALF, "two_half.cdl")
    with pytest.raises(NetlistError, match="gives 5 nets to the 6 ports of two_half"):
        isolation.inline(TOP.replace("Xcell IN mid", "Xcell mid"), cells, "top.cdl")


def test_inline_of_a_cell_with_an_instance_fails():
    nested = TWO_HALF.replace("MN1 N1 A VSS VBN sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
                              "Xinner N1 A VSS VBN other")
    cells = isolation.cdl_subckts(nested, "two_half.cdl")
    with pytest.raises(NetlistError, match="cannot be inlined"):
        isolation.inline(TOP, cells, "top.cdl")


@pytest.mark.parametrize("text, message", [
    (TWO_HALF.replace(".ENDS\n", ""), "has no .ENDS"),
    (TWO_HALF.replace("ng=1\n.ENDS", "\n+ ng=1\n.ENDS"), "continued line"),
    (".ENDS\n", ".ENDS without .SUBCKT"),
])
def test_garbled_inlined_schematic_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        isolation.cdl_subckts(text, "two_half.cdl")


def test_missing_inlined_schematic_fails(inputs, tmp_path):
    gds, schematic, out = inputs
    result = isolation.check(gds, CELL, schematic, out, inlined=[tmp_path / "none.cdl"])
    assert any("inlined schematic" in line and "not found" in line for line in result.broken)


# The cells call rppd as a subcircuit, which the kit deck reads only as an
# R element with its body ahead of the model.
LADDER = """.SUBCKT ladder T B VDD VSS VBP VBN
*.PININFO T:B B:B VDD:B VSS:B VBP:B VBN:B
XR0 T S1 VBP rppd w=0.8u l=0.815u b=0 m=1
XR1 S1 B VBP rppd w=0.8u l=0.815u b=0 m=1
.ENDS
"""

LADDER_TOP = """.SUBCKT top A Z VDD VSS
Xspan A Z VDD VSS VBP VBN ladder
.ENDS
"""


def test_inline_writes_resistors_as_r_elements():
    cells = isolation.cdl_subckts(LADDER, "ladder.cdl")
    lines = isolation.inline(LADDER_TOP, cells, "top.cdl").splitlines()
    assert "Rspan_R0 A span_S1 VBP rppd w=0.8u l=0.815u b=0 m=1" in lines
    assert "Rspan_R1 span_S1 Z VBP rppd w=0.8u l=0.815u b=0 m=1" in lines
    assert not [line for line in lines if line.startswith("X")]


def test_inline_of_the_generator_head():
    path = ROOT / "cells" / "icvara_vbbhead_1.cdl"
    cells = isolation.cdl_subckts(path.read_text(), str(path))
    top = ".SUBCKT top\nXhead select[0] ladder_p[1] ladder_n[1] VDD VSS VBP VBN icvara_vbbhead_1\n.ENDS\n"
    lines = isolation.inline(top, cells, "top.cdl").splitlines()
    assert "Rhead_RP VDD ladder_p[1] VBP rppd w=0.63u l=0.585u b=0 m=1" in lines
    assert "Rhead_RN ladder_n[1] VSS VBP rppd w=0.63u l=0.585u b=0 m=1" in lines
    assert "Mhead_PP VBP head_SELB VDD VBP sg13_lv_pmos m=8 w=1.12u l=0.13u ng=1" in lines
    assert len(lines) == 2 + 6


@pytest.mark.parametrize("line", [
    "XR1 S1 B VBP nokit_res w=0.8u l=0.815u",
    "XR1 S1 B rppd w=0.8u l=0.815u",
    "XR1 S1 B VBP VSS rppd w=0.8u l=0.815u",
    "XR1 S1 w=0.8u B VBP rppd l=0.815u",
    "RR1 S1 B VBP rppd w=0.8u l=0.815u",
])
def test_inline_of_an_unknown_resistor_line_fails(line):
    text = LADDER.replace("XR1 S1 B VBP rppd w=0.8u l=0.815u b=0 m=1", line)
    cells = isolation.cdl_subckts(text, "ladder.cdl")
    with pytest.raises(NetlistError, match="cannot be inlined"):
        isolation.inline(LADDER_TOP, cells, "top.cdl")
