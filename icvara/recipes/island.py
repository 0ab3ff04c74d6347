# =============================================================================
#  island.py : icvara_island_array, two double rows in a closed well ring
# =============================================================================

from pathlib import Path

from .. import cdl
from ..magic import MIRROR_X, MIRROR_Y, CellScript, LayoutError
from ..template import GRID, TEMPLATE
from . import corner, endcap, inv, tap, wellcap

CELL = "icvara_island_array"
TITLE = "island test array, two double rows in the ring"

# Between them the two rows' inverter flips meet every side of an inverter
# with either side of another inverter and with a tap.
FLIPS = [("R0", "MY", "R0", "R0", "MY"), ("MY", "MY", "R0", "R0", "R0")]
ROWS = [[(endcap, "R0"), (tap, "R0")] + [(inv, flip) for flip in flips]
        + [(tap, "MY"), (endcap, "MY")] for flips in FLIPS]
INVERTERS = sum(len(flips) for flips in FLIPS)
PORTS = ([f"A{k}" for k in range(INVERTERS)] + [f"Y{k}" for k in range(INVERTERS)]
         + ["VDD", "VSS", "VBP", "VBN"])

# Metal3 straps, by centre x in um, and the substrate tie left of the ring
STRAPS = {"VSS": 4.56, "VDD": 5.28, "VBN": 6.00, "VBP": 6.72}
STRAP_WIDTH = 0.30
VIA = 0.20
VIA_STEP = 0.40
LANDING = (0.15, 0.145)
SUBSTRATE_TIE = (-2.20, 0.30, 0.42)

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"
FLIP_X = {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX"}
FLIP_Y = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}


def _pins(recipe, template):
    """First pin box of each port of a row cell, in its own coordinates."""
    schematic = cdl.read(CELLS_DIR / f"{recipe.CELL}.cdl", recipe.CELL)
    drawn = recipe.draw(schematic, template)
    boxes = {}
    for _, lines in drawn.groups:
        for words in lines:
            if words[0] == "pin":
                boxes.setdefault(words[1], tuple(float(v) for v in words[3:7]))
    return boxes


def _transform(box, orient, x, y, width, height):
    x1, y1, x2, y2 = box
    if orient in MIRROR_X:
        x1, x2 = width - x2, width - x1
    if orient in MIRROR_Y:
        y1, y2 = height - y2, height - y1
    return round(x + x1, 3), round(y + y1, 3), round(x + x2, 3), round(y + y2, 3)


def draw(schematic, template=TEMPLATE):
    t = template
    if len(schematic.devices) != 2 * INVERTERS:
        raise LayoutError(f"{CELL}: the schematic needs {2 * INVERTERS} MOSFETs, "
                          f"it has {len(schematic.devices)}")
    widths = {sum(recipe.SITES for recipe, _ in row) for row in ROWS}
    if len(widths) != 1:
        raise LayoutError(f"{CELL}: the double rows differ in width")
    row_width = t.width(widths.pop())
    cap_height = t.row_height
    island_height = len(ROWS) * t.height
    script = CellScript(cell=CELL, generator=__name__, title=TITLE, width=row_width,
                        height=island_height, lef_class="BLOCK", site="", symmetry="",
                        boundary=False)

    # double rows: R0 at the bottom, MX above
    script.group("double rows")
    inverter_pins = []
    inverter_pin_boxes = _pins(inv, t)
    for row, cells in enumerate(ROWS):
        y = row * t.height
        x = 0.0
        for recipe, orient in cells:
            placed = FLIP_Y[orient] if row % 2 else orient
            width = t.width(recipe.SITES)
            script.place(recipe.CELL, placed, x, y, width, t.height)
            if recipe is inv:
                inverter_pins.append({name: _transform(inverter_pin_boxes[name], placed, x, y,
                                                       width, t.height)
                                      for name in ("A", "Y")})
            x = round(x + width, 3)

    # ring rows: MX below the island, R0 above, a corner at each end
    script.group("ring rows")
    sites = round(row_width / t.site_width)
    for y, orient in ((-cap_height, "MX"), (island_height, "R0")):
        x = 0.0
        for site in range(sites):
            if site == 0:
                script.place(corner.CELL, orient, x, y, t.site_width, cap_height)
            elif site == sites - 1:
                script.place(corner.CELL, FLIP_X[orient], x, y, t.site_width, cap_height)
            else:
                script.place(wellcap.CELL, orient, x, y, t.site_width, cap_height)
            x = round(x + t.site_width, 3)

    # inverter pins, painted again so the labels sit on metal of this cell
    script.group("inverter pins")
    for k, pins in enumerate(inverter_pins):
        script.rect("m1", *pins["A"])
        script.pin(f"A{k}", "m1", *pins["A"], "input", "signal")
    for k, pins in enumerate(inverter_pins):
        x1, y1, x2, y2 = pins["Y"]
        middle = round(round((y1 + y2) / 2 / GRID) * GRID, 3)
        tag = (x1, round(middle - 0.2, 3), x2, round(middle + 0.2, 3))
        script.rect("m1", *tag)
        script.pin(f"Y{k}", "m1", *tag, "output", "signal")

    # straps joining every row's rails, Metal3
    supply_rails = {"VSS": [k * t.height for k in range(len(ROWS) + 1)],
                    "VDD": ([-cap_height, island_height + cap_height]
                            + [k * t.height + t.mid for k in range(len(ROWS))])}
    bias_rails = {"VBN": [], "VBP": []}
    for row in range(len(ROWS)):
        for name, rails in (("VBN", t.vbn_rails), ("VBP", t.vbp_rails)):
            bias_rails[name] += [round(row * t.height + (t.mirror(r) if row % 2 else r), 3)
                                 for r in rails]

    bottom = -cap_height - t.rail_width / 2
    top = island_height + cap_height + t.rail_width / 2
    half = STRAP_WIDTH / 2
    for name, x in STRAPS.items():
        script.group(f"{name} strap")
        script.rect("m3", x - half, bottom, x + half, top)
        for y in supply_rails.get(name, []):
            # Via1 beside the Via2 on one Metal2 landing, so the two never stack
            step = x - VIA_STEP
            script.rect("m2", step - LANDING[0], y - LANDING[1], x + LANDING[0], y + LANDING[1])
            script.rect("via1", step - VIA / 2, y - VIA / 2, step + VIA / 2, y + VIA / 2)
            script.rect("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for y in bias_rails.get(name, []):
            script.rect("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        # the label sits at the strap's top end, clear of the inverter pin labels
        use = {"VSS": "ground", "VBN": "ground"}.get(name, "power")
        script.pin(name, "m3", x - half, top - STRAP_WIDTH, x + half, top, "inout", use)

    # substrate tie outside the ring, on the VSS rail at the island's bottom edge
    script.group("substrate tie")
    tie_x, tie_w, tie_h = SUBSTRATE_TIE
    script.rect("m1", tie_x - 0.15, -t.rail_width / 2, 0, t.rail_width / 2)
    script.rect("ptap", tie_x, -tie_h / 2, tie_x + tie_w, tie_h / 2)
    centre = tie_x + tie_w / 2
    script.rect("ptapc", centre - 0.08, -0.08, centre + 0.08, 0.08)
    script.hint("PSD", tie_x - 0.15, -tie_h / 2 - 0.15, tie_x + tie_w + 0.15, tie_h / 2 + 0.15)
    return script
