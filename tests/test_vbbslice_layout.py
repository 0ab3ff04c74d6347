# =============================================================================
#  test_vbbslice_layout.py : Vbb generator slice and head recipes
# =============================================================================

import pytest

from icvara import build
from icvara.magic import LayoutError
from icvara.template import TEMPLATE, replace

from conftest import ROOT


def _rects(text, layer, command="rect"):
    return [tuple(float(v) for v in line.split()[2:]) for line in text.splitlines()
            if line.split()[:2] == [command, layer]]


@pytest.mark.parametrize("case, message", [
    ("vbbslice_pmos_seven.cdl",        "MPP must be m=8 fingers of ng=1, it has m=7 ng=1"),
    ("vbbslice_nmos_seven.cdl",        "MNP must be m=6 fingers of ng=1, it has m=7 ng=1"),
    ("vbbslice_segment_other.cdl",     "every ladder segment must be the unit segment"),
    ("vbbslice_segment_past_short.cdl", "leaves its end pads within M1.e of the VDD rail"),
    ("vbbslice_segment_past_long.cdl", "leaves the nBuLay the kit derives under the NWell band"),
    ("vbbslice_segment_past_sites.cdl", "the segments need 7.210 um, more than the 15 sites"),
    ("vbbslice_nmos_past_row.cdl",     "MNP w = 0.745 um exceeds the template row of 0.74 um"),
    ("vbbslice_pmos_past_row.cdl",     "MPP w = 1.125 um exceeds the template row of 1.12 um"),
])
def test_slice_refuses_a_schematic_that_does_not_fit(schematics, capsys, case, message):
    folder = schematics(case, "icvara_vbbslice_1")
    assert build.main(["--out", str(folder / "out"), "--schematics", str(folder),
                       "icvara_vbbslice_1"]) == 1
    assert message in capsys.readouterr().err


# the shortest, the longest and the widest unit segment still draw
@pytest.mark.parametrize("case, body", [
    ("vbbslice_segment_at_short.cdl", (5.17, 3.49, 5.80, 4.07)),
    ("vbbslice_segment_at_long.cdl",  (5.17, 2.53, 5.80, 5.03)),
    ("vbbslice_segment_at_sites.cdl", (5.37, 3.49, 6.2, 4.075)),
])
def test_slice_draws_a_segment_at_its_limit(schematics, case, body):
    text = build.script("icvara_vbbslice_1", schematics(case, "icvara_vbbslice_1"))
    bodies = _rects(text, "pres")
    assert len(bodies) == 2 and body in bodies


# the slice joins its PT columns across the VDD rail, the head ties PT and NB
# to the rails and draws no jumper; the P segment's upper pad is on VDD
def test_head_ties_the_ladder_ends_to_the_rails():
    slice_text = build.script("icvara_vbbslice_1", ROOT / "cells")
    head_text = build.script("icvara_vbbhead_1", ROOT / "cells")
    jumpers = [box for box in _rects(slice_text, "m2") if box[1] < 3.56 and box[3] > 4.00]
    assert [round((box[0] + box[2]) / 2, 3) for box in jumpers] == [1.47, 2.49, 3.51]
    assert not [box for box in _rects(head_text, "m2") if box[1] < 3.56 and box[3] > 4.00]
    assert (4.08, 3.78, 4.67, 4.485) in _rects(head_text, "m1")
    assert (1.9, 0.0, 2.06, 1.87) in _rects(head_text, "m1")
    assert "pin  PT" not in head_text and "pin  NB" not in head_text


# a lower PMOS row pushes the NB bar down: at 2.04 um the VBN drains take
# their Via1 under it with a Metal2 stub up to the rail, 5 nm lower the bar
# meets the NMOS contacts
def test_slice_nb_bar_above_the_nmos_row():
    text = build.script("icvara_vbbslice_1", ROOT / "cells",
                        replace(TEMPLATE, pmos_row=(2.04, 3.16)))
    assert (1.365, 0.78, 1.575, 1.26) in _rects(text, "m2")
    with pytest.raises(LayoutError, match="no room for the NB bar above the NMOS row"):
        build.script("icvara_vbbslice_1", ROOT / "cells",
                     replace(TEMPLATE, pmos_row=(2.035, 3.155)))
