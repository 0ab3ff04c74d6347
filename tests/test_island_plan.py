# =============================================================================
#  test_island_plan.py : island row widths and tap gaps of the block script
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"

SCRIPT = """
read_lef {kit}/sg13g2_tech.lef
read_lef {root}/lef/icvara_site.lef
foreach cell {{icvara_inv_1 icvara_inv_2 icvara_nand2_1 icvara_tap_1 icvara_endcap_1 icvara_fill_1
              icvara_vbbhead_1 icvara_vbbslice_1
              icvara_vbbspan_1}} {{
    read_lef {root}/lef/$cell.lef
}}
set site_width 0.48
proc um {{value}} {{ return [expr {{round($value * 1000)}}] }}
source {root}/block/island.tcl
{change}
if {{[catch {{puts "RESULT [island_width] $island_sites"; check_taps [padded $row_a fill $island_sites MX]; check_taps [padded $row_b fill $island_sites R0]}} message]}} {{
    puts "PLAN FAILED: $message"
    exit 1
}}
puts "PLAN PASSED"
"""


def run_plan(tmp_path, change):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    if not KIT.is_dir():
        pytest.fail(f"no kit LEF under {KIT}")
    script = tmp_path / "plan.tcl"
    script.write_text(SCRIPT.format(kit=KIT, root=ROOT, change=change))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def rows(row_a, row_b):
    def listed(entries):
        return " ".join(entry if entry == "pad" else "{" + entry + "}" for entry in entries)
    return f"set row_a {{{listed(row_a)}}}\nset row_b {{{listed(row_b)}}}"


def inverters(count, prefix):
    return [f"{prefix}{index} icvara_inv_1 R0" for index in range(count)]


END, TAP = "end icvara_endcap_1 R0", "tap icvara_tap_1 R0"

# 32 sites and a pad between two taps, for the row that is not tested
SHORT = [END, TAP, *[f"c{index} icvara_inv_1 R0" for index in range(8)], TAP, "pad", TAP, END]

# 84 sites and a pad, for the row that is not tested beside a row with the span
LONG = [END, TAP, *[f"c{index} icvara_inv_1 R0" for index in range(8)], TAP,
        *[f"d{index} icvara_inv_1 R0" for index in range(8)], TAP,
        *[f"e{index} icvara_inv_1 R0" for index in range(8)], TAP, "pad", TAP, END]


# -----------------------------------------------------------------------------
#  Widths
# -----------------------------------------------------------------------------

def test_block_plan_is_125_sites(tmp_path):
    code, log = run_plan(tmp_path, "")
    assert code == 0 and "PLAN PASSED" in log, log[-2000:]
    assert "RESULT 60.0 125" in log


def test_wider_row_sets_the_width(tmp_path):
    # 1 + 2 + 9 + 2 + 1 sites against 1 + 2 + 12 + 2 + 1
    change = rows([END, TAP, *inverters(3, "a"), "pad", TAP, END],
                  [END, TAP, *inverters(4, "b"), "pad", TAP, END])
    code, log = run_plan(tmp_path, change)
    assert code == 0 and "RESULT 8.64 18" in log, log[-2000:]


@pytest.mark.parametrize("row_a, says", [
    ([END, TAP, *inverters(2, "a"), TAP, END],               "exactly one pad entry"),
    ([END, TAP, "pad", *inverters(2, "a"), "pad", TAP, END], "exactly one pad entry"),
    ([END, TAP, "pad", "nokit nokit_inv_1 R0", TAP, END],    "no LEF macro nokit_inv_1"),
])
def test_bad_row_fails(tmp_path, row_a, says):
    code, log = run_plan(tmp_path, rows(row_a, [END, TAP, "pad", TAP, END]))
    assert code == 1 and says in log, log[-2000:]


# -----------------------------------------------------------------------------
#  Tap gaps
# -----------------------------------------------------------------------------

# nine inverters and a fill make 28 sites between taps, one more fill 29
@pytest.mark.parametrize("fills, passes", [(1, True), (2, False)])
def test_tap_gap_at_and_past_28_sites(tmp_path, fills, passes):
    fill = [f"fill{index} icvara_fill_1 R0" for index in range(fills)]
    change = rows([END, TAP, *inverters(9, "a"), *fill, TAP, "pad", END], SHORT)
    code, log = run_plan(tmp_path, change)
    if passes:
        assert code == 0 and "PLAN PASSED" in log, log[-2000:]
    else:
        assert code == 1 and "29 sites without a tap at fill1, more than 28" in log, log[-2000:]


# The span's own tap stands 26 sites from its left side as drawn: after it
# 19 sites and a slice make 34, a slice and the 26 before it make 41.
@pytest.mark.parametrize("order, says", [(("span", "slice"), "34 sites without a tap at slice"),
                                         (("slice", "span"), "41 sites without a tap at span")])
@pytest.mark.parametrize("row", ["a", "b"])
def test_generator_cells_need_a_tap_between(tmp_path, order, says, row):
    cells = {"span": "span icvara_vbbspan_1 R0", "slice": "slice icvara_vbbslice_1 R0"}
    long_row = [END, TAP, *(cells[name] for name in order), "pad", TAP, END]
    change = rows(long_row, LONG) if row == "a" else rows(LONG, long_row)
    code, log = run_plan(tmp_path, change)
    assert code == 1 and says in log, log[-2000:]


# Fills beside the span up to 28 sites on the side of its own tap that they
# join, 26 on the left as drawn and 19 mirrored, pass; one more fails.
@pytest.mark.parametrize("orient, before, after, says", [
    ("R0", 2, 0, None), ("R0", 3, 0, "29 sites without a tap at span"),
    ("R0", 0, 9, None), ("R0", 0, 10, "29 sites without a tap at fill9"),
    ("MY", 9, 0, None), ("MY", 10, 0, "29 sites without a tap at span"),
    ("MY", 0, 2, None), ("MY", 0, 3, "29 sites without a tap at fill2"),
])
def test_span_own_tap_splits_the_run(tmp_path, orient, before, after, says):
    head = [f"lead{index} icvara_fill_1 R0" for index in range(before)]
    tail = [f"fill{index} icvara_fill_1 R0" for index in range(after)]
    long_row = [END, TAP, *head, f"span icvara_vbbspan_1 {orient}", *tail, TAP, "pad", TAP, END]
    code, log = run_plan(tmp_path, rows(long_row, LONG))
    if says is None:
        assert code == 0 and "PLAN PASSED" in log, log[-2000:]
    else:
        assert code == 1 and says in log, log[-2000:]


def test_cells_before_the_first_tap_count(tmp_path):
    change = rows([END, *inverters(10, "a"), TAP, "pad", END], SHORT)
    code, log = run_plan(tmp_path, change)
    assert code == 1 and "30 sites without a tap at a9" in log, log[-2000:]


# the block script knows where the span's own tap stands
def test_span_tap_sites_match_the_recipe():
    from icvara.recipes import tap, vbbspan
    text = (ROOT / "block" / "island.tcl").read_text()
    assert f"set own_taps {{{vbbspan.CELL} {{{vbbspan.TAP_SITE} {tap.SITES}}}}}" in text
