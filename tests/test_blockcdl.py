# =============================================================================
#  test_blockcdl.py : block CDL writer
# =============================================================================

import pytest

from icvara import blockcdl

from conftest import CASES, ROOT

NETLIST = "block/icvara_biasring.v"
CDL     = "cells/icvara_biasring.cdl"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_bias_ring_pin_order(at_root):
    lines = blockcdl.render(NETLIST).splitlines()
    codes = " ".join(f"CODE[{bit}]" for bit in range(7, -1, -1))
    assert f".SUBCKT icvara_biasring VDD VSS EN {codes} OUT" in lines
    assert "*.PININFO EN:I " + " ".join(f"CODE[{bit}]:I" for bit in range(7, -1, -1)) + \
        " OUT:O VDD:B VSS:B" in lines
    assert "Xenable ring[10] EN ring[0] VDD VSS VBP VBN icvara_nand2_1" in lines
    assert "Xstage1 ring[0] ring[1] VDD VSS VBP VBN icvara_inv_1" in lines
    assert "Xdriver ring[10] drive VDD VSS VBP VBN icvara_inv_2" in lines
    assert "Xbuffer OUT drive VDD VSS sg13g2_buf_1" in lines
    assert len([line for line in lines if line.startswith("X")]) == 13 + 9 + 8


def test_generator_ladder_chain(at_root):
    lines = blockcdl.render(NETLIST).splitlines()
    assert "Xhead select[0] ladder_p[1] ladder_n[1] VDD VSS VBP VBN icvara_vbbhead_1" in lines
    for code in range(1, 8):
        assert (f"Xslice{code} select[{code}] ladder_p[{code}] ladder_p[{code + 1}] "
                f"ladder_n[{code + 1}] ladder_n[{code}] VDD VSS VBP VBN icvara_vbbslice_1") in lines
    assert "Xspan ladder_p[8] ladder_n[8] VDD VSS VBP VBN icvara_vbbspan_1" in lines
    for code in range(8):
        assert f"Xcode{code} select[{code}] CODE[{code}] VDD VSS sg13g2_buf_1" in lines


def test_committed_cdl_is_fresh(at_root, tmp_path):
    out = tmp_path / "icvara_biasring.cdl"
    assert blockcdl.main([NETLIST, "--out", str(out)]) == 0
    assert out.read_bytes() == (ROOT / CDL).read_bytes()


def test_comments_and_else_branch_dropped(at_root):
    lines = blockcdl.render(CASES / "blockcdl_comments.v").splitlines()
    assert ".SUBCKT blockcdl_comments VDD VSS VBP VBN IN[1] IN[0] OUT[1] OUT[0]" in lines
    assert [line for line in lines if line.startswith("X")] == [
        "Xstage0 IN[0] OUT[0] VDD VSS VBP VBN icvara_inv_1",
        "Xbuffer OUT[1] IN[1] VDD VSS sg13g2_buf_1"]


@pytest.mark.parametrize("case, message", [
    ("blockcdl_no_vbn.v",       "blockcdl_no_vbn.v:13: pin VBN of stage0 (icvara_inv_1) "
                                "is not connected"),
    ("blockcdl_garbled.v",      "blockcdl_garbled.v:17: expected ')', found ';'"),
    ("blockcdl_unknown_cell.v", "blockcdl_unknown_cell.v:11: unknown cell nokit_buf_1"),
    ("blockcdl_wrong_pin.v",    "blockcdl_wrong_pin.v:15: sg13g2_buf_1 has no pin Z"),
    ("blockcdl_index_past.v",   "blockcdl_index_past.v:18: index 11 is outside ring[10:0]"),
    ("blockcdl_undeclared.v",   "net fb is neither a port nor a declared wire"),
    ("blockcdl_positional.v",   "positional connection in buffer"),
    ("blockcdl_two_modules.v",  "blockcdl_two_modules.v:13: second module"),
    ("blockcdl_directive.v",    "'`ifdef USE_SCAN' is not handled"),
    ("blockcdl_index_below.v",  "blockcdl_index_below.v:18: index 0 is outside ring[10:1]"),
    ("blockcdl_index_below_rising.v",
                                "blockcdl_index_below_rising.v:18: index 0 is outside ring[1:10]"),
    ("blockcdl_open_comment.v", "blockcdl_open_comment.v:9: comment '/*' is not closed"),
    ("blockcdl_open_ifdef.v",   "blockcdl_open_ifdef.v:3: `ifdef USE_POWER_PINS has no `endif"),
    ("blockcdl_two_else.v",     "blockcdl_two_else.v:7: second `else of the `ifdef on line 3"),
    ("blockcdl_instance_twice.v",
                                "blockcdl_instance_twice.v:11: instance buffer is placed twice"),
    ("blockcdl_wire_twice.v",   "blockcdl_wire_twice.v:10: mid is declared twice"),
    ("blockcdl_bus_unindexed.v",
                                "blockcdl_bus_unindexed.v:12: bus mid[1:0] needs an index"),
    ("blockcdl_wire_indexed.v", "blockcdl_wire_indexed.v:9: IN is not a bus and takes no index"),
])
def test_bad_netlist_fails(at_root, case, message):
    with pytest.raises(blockcdl.BlockError) as error:
        blockcdl.render(CASES / case)
    assert message in str(error.value)


# the span's schematic holds only rppd segments, which the reader must take
def test_cell_of_resistors(at_root):
    lines = blockcdl.render(CASES / "blockcdl_ladder.v").splitlines()
    assert ".SUBCKT blockcdl_ladder VDD VSS TOP BOTTOM" in lines
    assert "Xspan TOP BOTTOM VDD VSS VBP VBN icvara_vbbspan_1" in lines


@pytest.mark.parametrize("case, message", [
    ("span_resistor_no_l.cdl",    "icvara_vbbspan_1.cdl:5: resistor XR1 has no l="),
    ("span_resistor_no_body.cdl", "icvara_vbbspan_1.cdl:5: resistor needs two ends, a body net"),
])
def test_bad_resistor_line_fails(schematics, case, message, capsys):
    folder = schematics(case, "icvara_vbbspan_1")
    assert blockcdl.main([str(CASES / "blockcdl_ladder.v"), "--cells", str(folder)]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert blockcdl.main([str(tmp_path / "icvara_biasring.v")]) == 1
    assert "icvara_biasring.v: netlist not found" in capsys.readouterr().err


def test_missing_kit_cdl_fails(at_root, tmp_path):
    with pytest.raises(blockcdl.BlockError, match="kit CDL not found"):
        blockcdl.render(NETLIST, kit_cdl=tmp_path / "sg13g2_stdcell.cdl")
