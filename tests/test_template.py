# =============================================================================
#  test_template.py : template values against the kit rules
# =============================================================================

import pytest

from icvara.template import TEMPLATE, check, checked, replace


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
    ("M2.b",      {"vbn_rails": (2.535, 5.025)}),
    ("M2.b",      {"vbp_rails": (3.33, 4.23)}),
    ("symmetry",  {"vbp_rails": (2.94, 4.60)}),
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
]

# legal values at or near the same limits; some limits cannot be reached
# alone, because a stricter rule binds first (pSD.j behind nmosi.c, nmosi.d
# and NW.b1 behind NBL.a and NBL.d on the ring)
AT_A_RULE = [
    {"nwell_band": (1.53, 6.03)},
    {"nbulay_overhang_y": 0.84},
    {"pmos_row": (1.84, 3.52)},
    {"nwell_overhang": 0.90},
    {"nbulay_overhang_x": 0.92},
    {"psd_band": (2.22, 5.34)},
    {"psd_band": (1.53, 6.03)},
    {"bias_rail_width": 0.20},
    {"vbn_rails": (2.53, 5.03)},
    {"vbp_rails": (3.325, 4.235)},
    {"ring_width": 1.34},
    {"cap_nwell_overhang": 0.07},
    {"cap_nbulay_overhang": 0.26},
    {"nmos_row": (0.40, 1.14)},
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


def test_rails_mirror_about_vdd():
    for pair in (TEMPLATE.vbn_rails, TEMPLATE.vbp_rails, TEMPLATE.nwell_band, TEMPLATE.psd_band):
        assert TEMPLATE.mirror(pair[1]) == pytest.approx(pair[0])
    assert TEMPLATE.vbp_rails[0] - TEMPLATE.vbn_rails[0] == pytest.approx(1.68)
