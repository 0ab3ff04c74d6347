# =============================================================================
#  test_columns_cells.py : column layer against the inverter and NAND2 recipes
# =============================================================================

import re

import pytest

from icvara import build, cdl
from icvara.recipes import columns
from icvara.recipes.columns import Contact, Diffusion, Gate, Layout, n_row, p_row
from icvara.template import TEMPLATE

from conftest import ROOT

DEVICE_LAYERS = ("ndiff", "pdiff", "ndc", "pdc", "poly", "pc")

# Differences between the committed recipe and the column layer, as
# (cell, layer): (area in um2, bounding box, reason).  Gate poly is compared
# only inside each row's band, its Activ grown by the Gat.c end caps.
EXPECTED = {
    ("icvara_inv_1", "pc"): (
        0.0256, (0.40, 1.69, 0.56, 1.85),
        "the input contact belongs to the recipe's wiring, not to a row"),
    ("icvara_nand2_1", "pc"): (
        0.0512, (0.40, 1.69, 0.81, 5.46),
        "both input contacts belong to the recipe's wiring, not to a row"),
    ("icvara_nand2_1", "poly"): (
        0.044, (0.27, 1.21, 0.50, 5.34),
        "wiring poly inside the end cap bands: the outer gate's jog to its bypass, Gat.d "
        "above the NMOS Activ, and the B contact's poly pad above the upper PMOS"),
}


def recipe_rects(cell):
    text = build.script(cell, ROOT / "cells")
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "rect" and words[1] in DEVICE_LAYERS:
            found.append((words[1], tuple(float(v) for v in words[2:])))
    return found


def layer_rects(layout):
    return [(s.layer, s.box) for s in layout.shapes if s.layer in DEVICE_LAYERS]


def clip_poly(rects, bands):
    """Poly inside each band, a box of the row's Activ grown by Gat.c above
    and below; other layers as they are."""
    clipped = []
    for layer, (x1, y1, x2, y2) in rects:
        if layer != "poly":
            clipped.append((layer, (x1, y1, x2, y2)))
            continue
        for left, low, right, high in bands:
            box = (max(x1, left), max(y1, low), min(x2, right), min(y2, high))
            if box[2] > box[0] and box[3] > box[1]:
                clipped.append((layer, box))
    return clipped


def difference(first, second, layer):
    """Area and bounding box of the region covered by exactly one side."""
    boxes = [[b for l, b in side if l == layer] for side in (first, second)]
    xs = sorted({v for side in boxes for b in side for v in (b[0], b[2])})
    ys = sorted({v for side in boxes for b in side for v in (b[1], b[3])})
    area, box = 0.0, None
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            cx, cy = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
            covered = [any(b[0] < cx < b[2] and b[1] < cy < b[3] for b in side)
                       for side in boxes]
            if covered[0] != covered[1]:
                area += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j])
                cell = (xs[i], ys[j], xs[i + 1], ys[j + 1])
                box = cell if box is None else (min(box[0], cell[0]), min(box[1], cell[1]),
                                                max(box[2], cell[2]), max(box[3], cell[3]))
    return round(area, 6), box and tuple(round(v, 3) for v in box)


def row_bands(rows, schematic):
    cap = columns.rule("Gat.c")
    bands = []
    for row in rows:
        widths = [columns.device(schematic, c.device).um("w") for c in row.columns
                  if isinstance(c, Gate)]
        low, high = row.span(max(widths))
        enclosure = columns.rule("Cnt.c")
        bands.append((round(row.places[0][0] - enclosure, 6), round(low - cap, 6),
                      round(row.places[-1][1] + enclosure, 6), round(high + cap, 6)))
    return bands


def draw(rows, schematic):
    layout = Layout("test")
    for row in rows:
        row.place(schematic)
        columns.check_row("test", row, schematic)
        columns.draw_row(layout, row, schematic)
    return layout


def shifted(row, schematic, index, x):
    """The row moved so that column index is centred on x."""
    row.place(schematic)
    row.x = round(row.x + x - row.centre(index), 6)
    row.place(schematic)
    return row


def inverter(schematic):
    # drain under the Y pin, two sites from the left side
    y_col = 2 * TEMPLATE.site_width
    rows = [shifted(n_row(TEMPLATE, "lower", 0, [Contact("VSS"), Gate("MN0", "A"),
                                                 Contact("Y")]), schematic, 2, y_col),
            shifted(p_row(TEMPLATE, "lower", 0, [Contact("VDD"), Gate("MP0", "A"),
                                                 Contact("Y")]), schematic, 2, y_col)]
    return rows


def nand2(schematic):
    # NMOS stack centred in three sites, the lower PMOS on the inner gate,
    # the upper PMOS on the outer gate from the VSS contact's column
    nmos = n_row(TEMPLATE, "lower", 0, [Contact("VSS"), Gate("MN1", "B"), Diffusion("N1"),
                                        Gate("MN0", "A"), Contact("Y")])
    nmos.place(schematic)
    span = nmos.places[-1][1] - nmos.places[0][0] + 2 * columns.rule("Cnt.c")
    left = columns.snap((TEMPLATE.width(3) - span) / 2)
    nmos = shifted(nmos, schematic, 0, left + columns.rule("Cnt.c") + columns.rule("Cnt.a") / 2)
    lower = shifted(p_row(TEMPLATE, "lower", 0, [Contact("VDD"), Gate("MP0", "A"),
                                                 Contact("Y")]), schematic, 1, nmos.centre(3))
    upper = shifted(p_row(TEMPLATE, "upper", 0, [Contact("VDD"), Gate("MP1", "B"),
                                                 Contact("Y")]), schematic, 0, nmos.centre(0))
    return [nmos, lower, upper]


@pytest.mark.parametrize("cell, rows_of", [("icvara_inv_1", inverter),
                                           ("icvara_nand2_1", nand2)])
def test_column_layer_draws_the_devices_of_the_recipe(cell, rows_of):
    schematic = cdl.read(ROOT / "cells" / f"{cell}.cdl", cell)
    rows = rows_of(schematic)
    bands = row_bands(rows, schematic)
    mine = clip_poly(layer_rects(draw(rows, schematic)), bands)
    theirs = clip_poly(recipe_rects(cell), bands)
    found = {}
    for layer in DEVICE_LAYERS:
        area, box = difference(theirs, mine, layer)
        if area:
            found[(cell, layer)] = (area, box)
    expected = {key: value[:2] for key, value in EXPECTED.items() if key[0] == cell}
    assert found == expected


def test_difference_sees_a_moved_rectangle():
    first = [("ndc", (0.0, 0.0, 0.16, 0.26))]
    second = [("ndc", (0.005, 0.0, 0.165, 0.26))]
    assert difference(first, second, "ndc") == (0.0026, (0.0, 0.0, 0.165, 0.26))
    assert difference(second, first, "ndc") == (0.0026, (0.0, 0.0, 0.165, 0.26))
    assert difference(first, first, "ndc") == (0.0, None)
