# =============================================================================
#  test_build.py : recipes, their inputs and the Magic script writer
# =============================================================================

import pytest

from icvara import build
from icvara.magic import CellScript, LayoutError
from icvara.recipes import RECIPES
from icvara.recipes.frame import contact_strip
from icvara.template import TEMPLATE, replace

from conftest import ROOT


@pytest.mark.parametrize("cell", sorted(RECIPES))
def test_script_names_generator_and_views(cell):
    text = build.script(cell, ROOT / "cells")
    assert f"#  {cell}.tcl : " in text.splitlines()[1]
    assert f"Written by {RECIPES[cell].__name__} " in text
    assert f"gds write build/gds/{cell}.gds" in text
    assert f"lef write build/lef/{cell}.lef" in text


def test_device_as_wide_as_its_row_draws(schematics):
    folder = schematics("inv_w_at_row.cdl", "icvara_inv_1")
    assert "rect pdiff 0.300 2.400 1.110 3.520" in build.script("icvara_inv_1", folder)


@pytest.mark.parametrize("case, message", [
    ("inv_w_past_row.cdl",    "MP0 w = 1.125 um exceeds the template row of 1.12 um"),
    ("inv_ports_swapped.cdl", "schematic ports Y A VDD VSS VBP VBN differ"),
    ("inv_pininfo_wrong.cdl", "pin A is input in the layout and O in the PININFO"),
    ("inv_two_pmos.cdl",      "needs one sg13_lv_pmos, it has 2"),
    ("garbled_width.cdl",     "is not a number"),
])
def test_bad_recipe_input_fails(schematics, capsys, case, message):
    folder = schematics(case, "icvara_inv_1")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_inv_1"]) == 1
    assert message in capsys.readouterr().err


def test_missing_recipe_input_fails(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "--schematics", str(tmp_path),
                       "icvara_tap_1"]) == 1
    assert "schematic of icvara_tap_1 not found" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "icvara_nand2_1"]) == 1
    assert "no recipe for icvara_nand2_1" in capsys.readouterr().err


def test_broken_template_stops_the_build():
    with pytest.raises(ValueError, match="nmosi.c"):
        build.script("icvara_inv_1", ROOT / "cells", replace(TEMPLATE, nwell_band=(1.525, 6.035)))


# contact strips: 0.26 um holds one cut with its end caps, 0.60 um two
@pytest.mark.parametrize("length, cuts", [(0.26, 1), (0.599, 1), (0.60, 2), (0.94, 3)])
def test_contact_strip_cut_count(length, cuts):
    low, high = contact_strip((1.0, 1.0 + length))
    assert round(high - low, 3) == round(cuts * 0.34 - 0.18 + 0.10, 3)
    assert 1.0 <= low and high <= 1.0 + length + 1e-9


def test_contact_strip_too_short_fails():
    with pytest.raises(LayoutError, match="no contact fits"):
        contact_strip((1.0, 1.255))


def test_writer_refuses_bad_shapes():
    script = CellScript("cell", "test", "test cell", 0.48, 7.56)
    with pytest.raises(LayoutError, match="draw into a group"):
        script.rect("m1", 0, 0, 1, 1)
    script.group("shapes")
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        script.rect("m1", 0, 0, 0.4801, 1)
    with pytest.raises(LayoutError, match="empty m1 rectangle"):
        script.rect("m1", 0.2, 0, 0.2, 1)
    script.pin("A", "m1", 0, 0, 0.2, 0.2, "input", "signal")
    with pytest.raises(LayoutError, match="drawn as output signal and as input signal"):
        script.pin("A", "m1", 0, 0.4, 0.2, 0.6, "output", "signal")


def _pdc_strips(text):
    return [tuple(float(v) for v in line.split()[2:]) for line in text.splitlines()
            if line.startswith("rect pdc")]


# the PMOS drain strip stops at whichever is lower: the row's contact span or
# M1.b below the VDD rail
def test_drain_strip_stops_below_vdd_rail():
    source, drain = _pdc_strips(build.script("icvara_inv_1", ROOT / "cells"))
    assert drain[3] <= 3.56 - 0.18 < source[3]


def test_drain_strip_stops_in_a_lower_row():
    low_row = replace(TEMPLATE, pmos_row=(2.20, 3.32))
    source, drain = _pdc_strips(build.script("icvara_inv_1", ROOT / "cells", low_row))
    assert drain[1] == source[1] and drain[3] == source[3] <= 3.32 - 0.07
