# =============================================================================
#  test_block_placement.py : placement check of the routed bias ring block
# =============================================================================

import shutil
import subprocess

import pytest

from conftest import ROOT

ODB = ROOT / "build" / "block" / "icvara_biasring.odb"

SCRIPT = """
read_db {odb}
set block [ord::get_db_block]
source {root}/block/check_placement.tcl
{change}
if {{[catch {{check_block_placement {report}}} message]}} {{
    puts "CHECK FAILED: $message"
    exit 1
}}
puts "CHECK PASSED"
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
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_routed_block_passes(tmp_path):
    code, log = run_check(tmp_path)
    assert code == 0 and "CHECK PASSED" in log, log[-2000:]

    # the wellcaps above the double rows draw DPL-0008 and pass the own region test
    assert "ring_above_0 lies in the island" in log


def test_stage_out_of_island_fails(tmp_path):
    # a free place in the kit row below the island
    change = "set inst [$block findInst stage0]; $inst setPlacementStatus PLACED; $inst setLocation 12960 34020"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "CHECK FAILED" in log
    assert "stage0 lies in the island" not in log
    assert "Region_placement_failures stage0" in log


def test_kit_cell_in_island_fails(tmp_path):
    change = "[$block findInst buffer] setLocation 5760 11340"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "CHECK FAILED" in log
    assert "buffer" in log


def test_stage_off_site_fails(tmp_path):
    change = "set inst [$block findInst stage3]; $inst setPlacementStatus PLACED; $inst setLocation 9840 11340"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "Site_alignment_failures stage3" in log


def test_cell_outside_the_group_fails(tmp_path):
    # a wellcap that is no member of the island's group, though inside it
    change = "set inst [$block findInst ring_above_3]; [$block findGroup ISLAND] removeInst $inst"
    code, log = run_check(tmp_path, change)
    assert code == 1 and "ring_above_3 stands in the island and is no member" in log
