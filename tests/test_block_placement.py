# =============================================================================
#  test_block_placement.py : placement check of the routed bias ring block
# =============================================================================

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

ODB = ROOT / "build" / "block" / "icvara_biasring.odb"

SCRIPT = """
read_db {odb}
set block [ord::get_db_block]
set report {report}
source {root}/block/check_placement.tcl
{change}
if {{[catch {{check_block_placement $report}} message]}} {{
    puts "CHECK FAILED: $message"
    exit 1
}}
puts "CHECK PASSED"
"""

# check_placement as usual, its report then replaced or deleted
REPORT_SWAP = """
rename check_placement dpl_check_placement
proc check_placement {{args}} {{
    set failed [catch {{dpl_check_placement {{*}}$args}} message]
    {swap}
    if {{$failed}} {{
        error $message
    }}
}}
"""

# A kit cell has no legal site in the island, because no CoreSite row
# crosses it, so four ring sites are freed and a CoreSite row is laid
# under them.
KIT_SITE_IN_ISLAND = """
foreach name {ring_above_5 ring_above_6 ring_above_7 ring_above_8} {
    odb::dbInst_destroy [$block findInst $name]
}
set buffer [$block findInst buffer]
odb::dbRow_create $block ISLAND_KIT [[$buffer getMaster] getSite] 6240 26460 R0 \\
    HORIZONTAL 4 480
$buffer setOrient R0
$buffer setLocation 6240 26460
"""


def run_check(tmp_path, change=""):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    if not ODB.is_file():
        pytest.fail(f"{ODB} not built; run make block first")
    script = tmp_path / "check.tcl"
    script.write_text(SCRIPT.format(odb=ODB, root=ROOT, change=change,
                                    report=tmp_path / "check.json"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def swap_report(swap):
    return REPORT_SWAP.format(swap=swap)


def report_from(case):
    return swap_report(f"file copy -force {CASES / case} $::report")


def buffer_at(x, y, orient, fillers=""):
    return f"""
foreach name {{{fillers}}} {{ odb::dbInst_destroy [$block findInst $name] }}
set buffer [$block findInst buffer]
$buffer setOrient {orient}
$buffer setLocation {x} {y}
"""


def test_routed_block_passes(tmp_path):
    code, log = run_check(tmp_path)
    assert code == 0 and "CHECK PASSED" in log, log[-2000:]

    # the wellcaps above the double rows draw DPL-0008 and pass the own region test
    assert "ring_above_0 lies in the island" in log
    assert "stands in the island" not in log
    assert "lies outside it" not in log


def test_stage_out_of_island_fails(tmp_path):
    # a free place in the kit row below the island
    change = "set inst [$block findInst stage1]; $inst setPlacementStatus PLACED; $inst setLocation 12960 34020"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "CHECK FAILED" in log
    assert "stage1 lies in the island" not in log
    assert "Region_placement_failures stage1" in log


def test_kit_cell_in_island_fails(tmp_path):
    code, log = run_check(tmp_path, KIT_SITE_IN_ISLAND)
    assert code == 1, log[-2000:]
    assert "check_placement: buffer stands in the island and is no member of it" in log

    # OpenROAD's own checks pass the buffer there, so the intruder test is the one failure
    assert "CHECK FAILED: check_placement: 1 placement failures" in log
    assert "_failures buffer" not in log


def test_stage_off_site_fails(tmp_path):
    change = "set inst [$block findInst stage3]; $inst setPlacementStatus PLACED; $inst setLocation 9840 11340"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "Site_alignment_failures stage3" in log


def test_cell_outside_the_group_fails(tmp_path):
    # a wellcap that is no member of the island's group, though inside it
    change = "set inst [$block findInst ring_above_3]; [$block findGroup ISLAND] removeInst $inst"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "ring_above_3 stands in the island and is no member" in log


# -----------------------------------------------------------------------------
#  Island edges
# -----------------------------------------------------------------------------

# Members one site past the island's left or right edge, each on a site of
# its own there, so no other check fails them.  check_placement reports the
# endcap (DPL-0008) and misses the corners.
@pytest.mark.parametrize("name, x, y", [
    ("ring_above_left",  2880,  26460),
    ("ring_above_right", 63360, 26460),
    ("end_a_right",      63360, 11340),
])
def test_member_one_site_past_edge_fails(tmp_path, name, x, y):
    change = f"""
set inst [$block findInst {name}]
odb::dbRow_create $block PAST_EDGE [[$inst getMaster] getSite] {x} {y} R0 HORIZONTAL 1 480
$inst setPlacementStatus PLACED
$inst setLocation {x} {y}
"""
    code, log = run_check(tmp_path, change)
    assert code == 1 and "CHECK FAILED" in log
    assert f"check_placement: {name} is a member of the island and lies outside it" in log
    assert f"{name} lies in the island" not in log


# The buffer touching the island from below (two kit fillers removed) and above
# (its routed place) passes, and one database unit further in it overlaps.
@pytest.mark.parametrize("x, y, inward, orient, fillers", [
    (5760,  3780,  3781,  "R0", "FILLER_0_8 FILLER_0_10"),
    (5760,  30240, 30239, "MX", ""),
])
def test_kit_cell_touching_edge_passes(tmp_path, x, y, inward, orient, fillers):
    code, log = run_check(tmp_path, buffer_at(x, y, orient, fillers))
    assert code == 0 and "CHECK PASSED" in log, log[-2000:]
    assert "stands in the island" not in log

    code, log = run_check(tmp_path, buffer_at(x, inward, orient, fillers))
    assert code == 1
    assert "check_placement: buffer stands in the island and is no member of it" in log


# No kit row meets the island's left and right edges, so there the buffer
# fails the row test, and only the intruder message is compared.
@pytest.mark.parametrize("x, inward", [(1440, 1441), (63360, 63359)])
def test_kit_cell_touching_side_is_no_intruder(tmp_path, x, inward):
    code, log = run_check(tmp_path, buffer_at(x, 26460, "R0"))
    assert "CHECK FAILED: check_placement:" in log and "placement failures" in log
    assert "stands in the island" not in log

    code, log = run_check(tmp_path, buffer_at(inward, 26460, "R0"))
    assert code == 1
    assert "check_placement: buffer stands in the island and is no member of it" in log


# -----------------------------------------------------------------------------
#  Report and check_placement errors
# -----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    code, log = run_check(tmp_path, swap_report("file delete $::report"))
    assert code == 1
    assert "CHECK FAILED: check_placement: DPL-0033" in log


def test_garbled_report_fails(tmp_path):
    code, log = run_check(tmp_path, report_from("placement_garbled.json"))
    assert code == 1 and "CHECK FAILED" in log, log[-2000:]
    assert "CHECK PASSED" not in log


def test_report_without_marker_fails(tmp_path):
    code, log = run_check(tmp_path, report_from("placement_no_violation.json"))
    assert code == 1
    assert "CHECK FAILED: check_placement: DPL-0033, but" in log and "holds no marker" in log


def test_marker_without_instance_fails(tmp_path):
    code, log = run_check(tmp_path, report_from("placement_no_source.json"))
    assert code == 1
    assert "check_placement: Region_placement_failures marker with no instance" in log
    assert "CHECK FAILED: check_placement: 1 placement failures" in log


def test_other_check_placement_error_fails(tmp_path):
    # with no rows check_placement stops with DPL-0012 and writes no report
    change = "foreach row [$block getRows] { odb::dbRow_destroy $row }"
    code, log = run_check(tmp_path, change)
    assert code == 1
    assert "CHECK FAILED: check_placement: DPL-0012" in log


# the driver's jumper under the VDD strap at x = 21.52 to 22.32 um, where
# pdngen's via stack on the VDD rail would short it
def test_jumper_under_vdd_strap_fails(tmp_path):
    change = "set inst [$block findInst driver]; $inst setPlacementStatus PLACED; " \
             "$inst setLocation 21600 18900"
    code, log = run_check(tmp_path, change)
    assert code == 1
    assert "check_placement: driver has Metal2 across its VDD rail under a VDD strap" in log


# two sites to the left, the jumper (0.855 to 1.065 um in the cell, mirrored)
# ends 0.295 um short of the strap
def test_jumper_beside_vdd_strap_passes_that_test(tmp_path):
    change = "set inst [$block findInst driver]; $inst setPlacementStatus PLACED; " \
             "$inst setLocation 20640 18900"
    code, log = run_check(tmp_path, change)
    assert "driver has Metal2 across its VDD rail" not in log
