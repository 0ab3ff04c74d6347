# =============================================================================
#  test_vbbspan.py : the ladder span recipe and the unit segment
# =============================================================================

import pytest

from icvara import build, cdl
from icvara.magic import LayoutError
from icvara.recipes import ladder, vbbspan

from conftest import ROOT

CELL = "icvara_vbbspan_1"


def test_span_draws_seventeen_unit_segments():
    text = build.script(CELL, ROOT / "cells")
    assert text.count("rect pres ") == 17
    assert text.count("property MASKHINTS_EXTBLOCK") == 1
    assert text.count("rect ntapc ") == 2 and text.count("rect ptapc ") == 2


def test_chain_runs_from_t_to_b():
    schematic = cdl.read(ROOT / "cells" / f"{CELL}.cdl", CELL)
    order = vbbspan.chain(CELL, schematic)
    assert [device.name for device in order] == [f"XR{k}" for k in range(17)]


@pytest.mark.parametrize("case", ["span_w_at.cdl", "span_l_at.cdl", "span_l_long.cdl"])
def test_segment_at_its_limit_draws(schematics, case):
    assert "rect pres " in build.script(CELL, schematics(case, CELL))


@pytest.mark.parametrize("case, message", [
    ("span_sixteen.cdl",            "exactly 17 rppd segments"),
    ("span_mixed_size.cdl",         "must be the unit segment, got 0.63/0.585 0.63/0.59"),
    ("span_body_vbn.cdl",           "XR3 body must be on VBP"),
    ("span_branch.cdl",             "net S4 breaks it"),
    ("span_bent.cdl",               "XR0 must be one straight segment"),
    ("span_w_under.cdl",            "under Rppd.a"),
    ("span_w_past.cdl",             "more than the 11.075 um between 1.000 and 12.075 hold"),
    ("span_l_short.cdl",            "leaves its end pads within M1.e of the VDD rail"),
    ("span_l_past.cdl",             "leaves the nBuLay the kit derives under the NWell band"),
    ("garbled_rppd_two_nets.cdl",   "resistor needs two ends, a body net"),
    ("garbled_rppd_no_length.cdl",  "resistor XR0 has no l="),
])
def test_bad_span_schematic_fails(schematics, capsys, case, message):
    folder = schematics(case, CELL)
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder), CELL]) == 1
    assert message in capsys.readouterr().err


def test_segment_contacts_keep_the_salblock_space():
    assert ladder.head_length() == pytest.approx(0.43)
    assert ladder.footprint(0.63, 0.585) == pytest.approx((0.63, 1.445))


# a neighbour's nBuLay reaches 1.0 um into the cell from either side
@pytest.mark.parametrize("x, clear", [(1.0, True), (0.995, False), (4.13, True), (4.135, False)])
def test_body_clear_of_a_neighbours_nbulay(x, clear):
    segment = ladder.Segment(pads=(), poly=(), body=(x, 3.49, x + 0.63, 4.075))
    if clear:
        ladder.clear_of_neighbours(CELL, [segment], 5.76)
    else:
        with pytest.raises(LayoutError, match="under a neighbour's nBuLay"):
            ladder.clear_of_neighbours(CELL, [segment], 5.76)
