# =============================================================================
#  test_build.py : recipes, their inputs and the Magic script writer
# =============================================================================

import pytest

from icvara import build
from icvara.magic import CellScript, LayoutError
from icvara.recipes import RECIPES
from icvara.recipes import island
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
    assert build.main(["--out", str(tmp_path), "icvara_unknown_1"]) == 1
    assert "no recipe for icvara_unknown_1" in capsys.readouterr().err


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


# -----------------------------------------------------------------------------
#  Ring cells and the island array
# -----------------------------------------------------------------------------

def _rects(text, layer):
    return [tuple(float(v) for v in line.split()[2:]) for line in text.splitlines()
            if line.split()[:2] == ["rect", layer]]


def test_ring_cells_draw_the_ring():
    wellcap = build.script("icvara_wellcap_1", ROOT / "cells")
    corner = build.script("icvara_corner_1", ROOT / "cells")
    endcap = build.script("icvara_endcap_1", ROOT / "cells")
    assert _rects(wellcap, "nwell") == [(-0.07, 0.0, 0.55, 1.0)]
    assert _rects(corner, "nwell") == [(-1.0, 0.0, 0.55, 1.0)]
    assert (-1.0, 0.0, 0.0, 7.56) in _rects(endcap, "nwell")
    assert "property LEFsite     \"icvara_sh\"" in wellcap


def test_ring_cell_with_a_device_fails(schematics, capsys):
    folder = schematics("wellcap_with_device.cdl", "icvara_wellcap_1")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_wellcap_1"]) == 1
    assert "the wellcap's schematic holds no device" in capsys.readouterr().err


def test_island_with_a_short_schematic_fails(schematics, capsys):
    folder = schematics("island_one_short.cdl", "icvara_island_array")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_island_array"]) == 1
    assert "needs 20 MOSFETs, it has 19" in capsys.readouterr().err


# an inverter's A pad at (0.30, 1.64) to (0.66, 1.90), flipped in a 1.44 by 7.56 cell
@pytest.mark.parametrize("orient, box", [
    ("R0",   (10.30, 1.64, 10.66, 1.90)),
    ("MY",   (10.78, 1.64, 11.14, 1.90)),
    ("MX",   (10.30, 5.66, 10.66, 5.92)),
    ("R180", (10.78, 5.66, 11.14, 5.92)),
])
def test_island_pin_transform(orient, box):
    assert island._transform((0.30, 1.64, 0.66, 1.90), orient, 10.0, 0.0, 1.44, 7.56) == box


@pytest.mark.parametrize("orient, child", [
    ("R0", "0.000 0.000"), ("MY", "1.440 0.000"), ("MX", "0.000 7.560"), ("R180", "1.440 7.560"),
])
def test_place_refers_the_flipped_corner(orient, child):
    script = CellScript("top", "test", "test array", 10, 10, boundary=False)
    script.group("cells")
    script.place("icvara_inv_1", orient, 2.4, 0, 1.44, 7.56)
    text = script.render()
    assert f"child {child} parent 2.400 0.000" in " ".join(text.split())
    assert "gds read build/gds/icvara_inv_1.gds" in text
    assert "FIXED_BBOX" not in text


def test_place_unknown_orientation_fails():
    script = CellScript("top", "test", "test array", 10, 10)
    script.group("cells")
    with pytest.raises(LayoutError, match="unknown orientation R90"):
        script.place("icvara_inv_1", "R90", 0, 0, 1.44, 7.56)


# -----------------------------------------------------------------------------
#  X2 inverter
# -----------------------------------------------------------------------------

def test_inv2_joins_its_halves_across_the_vdd_rail():
    text = build.script("icvara_inv_2", ROOT / "cells")
    crossing = [box for box in _rects(text, "poly") if box[1] < 3.56 and box[3] > 4.00]
    assert crossing == [(0.64, 0.22, 0.77, 7.34)]
    vias = _rects(text, "via1")
    assert [round((via[1] + via[3]) / 2, 3) for via in vias] == [3.235, 4.325]
    assert (0.855, 3.09, 1.065, 4.47) in _rects(text, "m2")


# Magic shrinks a pin label that covers a Via1, so the Y pins must clear both
def test_inv2_output_pins_clear_the_vias():
    text = build.script("icvara_inv_2", ROOT / "cells")
    pins = [tuple(float(v) for v in line.split()[3:7]) for line in text.splitlines()
            if line.split()[:2] == ["pin", "Y"]]
    assert len(pins) == 2
    for pin in pins:
        for via in _rects(text, "via1"):
            assert pin[3] <= via[1] or pin[1] >= via[3]


def test_inv2_with_one_pmos_fails(schematics, capsys):
    folder = schematics("inv2_one_pmos.cdl", "icvara_inv_2")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_inv_2"]) == 1
    assert "needs two sg13_lv_pmos, it has 1" in capsys.readouterr().err


# -----------------------------------------------------------------------------
#  NAND2
# -----------------------------------------------------------------------------

# the outer gate line crosses the VDD rail on poly with a jog under it, and
# Y crosses on the jumper
def test_nand2_joins_its_halves_across_the_vdd_rail():
    text = build.script("icvara_nand2_1", ROOT / "cells")
    poly = _rects(text, "poly")
    assert (0.27, 1.21, 0.40, 3.83) in poly
    assert (0.27, 3.70, 0.63, 3.83) in poly
    assert (0.50, 3.70, 0.63, 5.53) in poly
    vias = _rects(text, "via1")
    assert [round((via[1] + via[3]) / 2, 3) for via in vias] == [3.235, 4.325]
    assert (1.025, 3.09, 1.235, 4.47) in _rects(text, "m2")


# the NMOS stack keeps 0.16 um to each side, where a tap's p-tap pSD starts
# 0.155 um further on
def test_nand2_stack_fills_the_cell_evenly():
    text = build.script("icvara_nand2_1", ROOT / "cells")
    assert _rects(text, "ndiff") == [(0.16, 0.40, 1.28, 1.14)]
    tap = build.script("icvara_tap_1", ROOT / "cells")
    assert 'MASKHINTS_PSD "0.155 0.250 0.805 0.970' in tap


def test_nand2_with_parallel_nmos_fails(schematics, capsys):
    folder = schematics("nand2_parallel_nmos.cdl", "icvara_nand2_1")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_nand2_1"]) == 1
    assert "the NMOS must run in series from Y to VSS" in capsys.readouterr().err
