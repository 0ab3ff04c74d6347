# =============================================================================
#  test_template.py : template values against the kit rules
# =============================================================================

import re

import pytest

from icvara import build, cdl
from icvara.magic import LayoutError
from icvara.recipes import RECIPES, ladder
from icvara.template import RULES, TEMPLATE, check, checked, replace

from conftest import ROOT


def test_template_is_clean():
    assert check(TEMPLATE) == []


# each change sits one grid step past its rule; the rule name must be reported
PAST_A_RULE = [
    ("nmosi.c",   {"nwell_band": (1.525, 6.035)}),
    ("nmosi.b",   {"nbulay_overhang_y": 0.835}),
    ("NW.c",      {"pmos_row": (1.835, 3.52)}),
    ("NW.c",      {"nwell_overhang": 0.305}),
    ("magic.pnp", {"nwell_overhang": 0.895}),
    ("nBuLay",    {"nbulay_overhang_x": 0.915}),
    ("pSD.c",     {"psd_band": (2.225, 5.335)}),
    ("pSD.j",     {"psd_band": (1.435, 6.125)}),
    ("M2.a",      {"bias_rail_width": 0.195}),
    ("M2.b",      {"vbn_rails": (2.375, 5.185)}),
    ("M2.b",      {"vbp_rails": (3.33, 4.23)}),
    ("symmetry",  {"vbp_rails": (2.78, 4.76)}),
    ("jumper",    {"vbp_rails": (2.785, 4.775)}),
    ("jumper",    {"vbp_rails": (2.94, 4.62)}),       # the foundation's rails
    ("symmetry",  {"nwell_band": (1.53, 6.04)}),
    ("rows",      {"pmos_row": (2.40, 3.565)}),
    ("grid",      {"nwell_overhang": 0.9215}),
    ("nmosi.d",   {"ring_width": 0.615}),
    ("NBL.a",     {"ring_width": 0.995}),
    ("nmosi.c",   {"nmos_row": (0.385, 1.14)}),
    ("nmosi.c",   {"site_width": 0.385}),
    ("ring",      {"nbulay_overhang_x": 1.005}),
    ("NW.a",      {"cap_nwell_overhang": 0.065}),
    ("NBL.a",     {"cap_nbulay_overhang": 0.255}),
    ("NBL.d",     {"ring_width": 1.345}),
    ("NW.b1",     {"ring_width": 1.745}),
    ("NBL.e",     {"ring_width": 2.475}),
    ("rows",      {"nmos_row": (0.40, 1.53)}),      # nmosi.c fires as well
    ("pSD:",      {"psd_band": (1.525, 6.035)}),
    ("symmetry",  {"psd_band": (1.60, 5.95)}),
    ("symmetry",  {"vbn_rails": (1.26, 6.29)}),
    ("row.nmos",  {"nmos_row": (0.405, 1.14)}),
    ("row.pmos",  {"pmos_row": (2.405, 3.52)}),
    ("grid.half: half a supply rail", {"rail_width": 0.445}),
    ("rail.vdd",  {"rail_width": 0.45, "vbp_rails": (2.775, 4.785)}),
    ("grid.half: half a site",        {"site_width": 0.485}),
    ("grid.half: half the ring",      {"ring_width": 1.005}),
    ("grid.half: the VBN label",      {"nmos_row": (0.395, 1.135), "nbulay_overhang_y": 0.845}),
    ("grid.half: the VBP label",      {"nwell_band": (1.535, 6.025)}),
    # templates that passed the check and that a recipe then refused, from
    # the random draw of seed 61220 (30 draws)
    ("grid.half: half a bias rail",   {"bias_rail_width": 0.205}),
    ("grid.half: half a bias rail",   {"bias_rail_width": 0.285}),
    ("row.nmos",  {"nmos_row": (0.80, 1.06)}),
    ("row.nmos",  {"nmos_row": (0.86, 1.14)}),
    ("row.nmos",  {"nmos_row": (0.40, 1.105), "pmos_row": (2.45, 3.52),
                   "vbp_rails": (3.105, 4.455)}),   # row.pmos and grid.half as well
    # and four from a later draw of 30, the same way
    ("grid.half: half a supply rail", {"rail_width": 0.395}),
    ("grid.half: half a supply rail", {"rail_width": 0.465}),
    ("grid.half: half a supply rail", {"rail_width": 0.365}),
]

# legal values at or near the same limits; some limits cannot be reached
# alone, because a stricter rule binds first (pSD.j behind nmosi.c, nmosi.d
# and NW.b1 behind NBL.a and NBL.d on the ring, the NMOS rows branch behind
# nmosi.c and row.nmos, M2.b from a VBP rail to a Via1 on the VDD rail behind
# jumper); pSD.d has no case, as check() leaves it to pSD.j
AT_A_RULE = [
    {"nwell_band": (1.53, 6.03)},
    {"nbulay_overhang_y": 0.84},
    {"pmos_row": (1.84, 3.52)},
    {"nwell_overhang": 0.90},
    {"nbulay_overhang_x": 0.92},
    {"psd_band": (2.22, 5.34)},
    {"psd_band": (1.53, 6.03)},
    {"bias_rail_width": 0.20},
    {"vbn_rails": (2.37, 5.19)},
    {"vbp_rails": (2.78, 4.78)},
    {"vbp_rails": (2.60, 4.96)},
    {"ring_width": 1.34},
    {"cap_nwell_overhang": 0.07},
    {"cap_nbulay_overhang": 0.26},
    {"nmos_row": (0.40, 1.14)},
    {"pmos_row": (2.39, 3.51)},
    {"rail_width": 0.43, "vbp_rails": (2.785, 4.775)},
    {"bias_rail_width": 0.21, "vbp_rails": (2.775, 4.785)},
    {"bias_rail_width": 0.28, "vbp_rails": (2.74, 4.82)},
    {"site_width": 0.49},
    {"ring_width": 1.01},
    {"nmos_row": (0.39, 1.13), "nbulay_overhang_y": 0.85},
    {"nwell_band": (1.54, 6.02)},
    {"vbn_rails": (1.265, 6.295)},
    # rows whose midpoint falls between grid points; the input contact snaps
    {"pmos_row": (2.395, 3.515)},
    {"pmos_row": (2.40, 3.525)},
]


@pytest.mark.parametrize("rule, change", PAST_A_RULE, ids=[r for r, _ in PAST_A_RULE])
def test_value_past_a_rule_fails(rule, change):
    problems = check(replace(TEMPLATE, **change))
    assert any(p.startswith(rule) for p in problems), problems
    with pytest.raises(ValueError, match="template breaks kit rules"):
        checked(replace(TEMPLATE, **change))


@pytest.mark.parametrize("change", AT_A_RULE)
def test_value_at_a_rule_passes(change):
    assert check(replace(TEMPLATE, **change)) == []


# a template that passes the check must draw in every recipe
@pytest.mark.parametrize("change", AT_A_RULE)
def test_value_at_a_rule_draws(change):
    for cell in sorted(RECIPES):
        build.script(cell, ROOT / "cells", replace(TEMPLATE, **change))


# row.nmos and row.pmos hold the widest device of each kind in the schematics
@pytest.mark.parametrize("rule, model", [("row.nmos", "sg13_lv_nmos"),
                                         ("row.pmos", "sg13_lv_pmos")])
def test_row_rule_is_the_widest_device_drawn(rule, model):
    widths = [device.um("w") for cell in RECIPES
              for device in cdl.read(ROOT / "cells" / f"{cell}.cdl", cell).devices
              if device.model == model]
    assert max(widths) == RULES[rule].value


# rail.vdd is the widest rail whose M1.e room the unit segment's pads keep
def test_vdd_rail_rule_is_the_widest_the_unit_segment_clears():
    cell = "icvara_vbbspan_1"
    _, length = ladder.unit(cell, cdl.read(ROOT / "cells" / f"{cell}.cdl", cell))
    limit = RULES["rail.vdd"].value
    ladder.fits(cell, length, replace(TEMPLATE, rail_width=limit))
    with pytest.raises(LayoutError, match="within M1.e of the VDD rail"):
        ladder.fits(cell, length, replace(TEMPLATE, rail_width=limit + 0.01))


def test_rails_mirror_about_vdd():
    for pair in (TEMPLATE.vbn_rails, TEMPLATE.vbp_rails, TEMPLATE.nwell_band, TEMPLATE.psd_band):
        assert TEMPLATE.mirror(pair[1]) == pytest.approx(pair[0])
    assert TEMPLATE.vbp_rails[0] - TEMPLATE.vbn_rails[0] == pytest.approx(1.52)


# the jumper rule is the sum of the rules it stands for
def test_jumper_room():
    room = RULES["M1.b"].value + RULES["V1.a"].value + 2 * RULES["V1.c1"].value \
        + RULES["M2.b"].value
    assert RULES["jumper"].value == pytest.approx(room)


# the block's strap script keeps its own copy of the rail places
def test_strap_script_rails_follow_the_template():
    text = (ROOT / "block" / "bias_straps.tcl").read_text()
    match = re.search(r"set bias_rails\s+\[dict create VBN \{(\S+) (\S+)\} VBP \{(\S+) (\S+)\}\]",
                      text)
    assert match, "block/bias_straps.tcl sets no bias_rails dict"
    values = [float(value) for value in match.groups()]
    assert values == [*TEMPLATE.vbn_rails, *TEMPLATE.vbp_rails]
