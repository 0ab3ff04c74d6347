# =============================================================================
#  ladder.py : unit rppd segment of the Vbb generator ladder
# =============================================================================

from dataclasses import dataclass

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE

MODEL = "rppd"

# kit rules for the unsalicided p+ poly resistor
RPPD_WIDTH     = 0.50    # Rppd.a
SALBLOCK_CONT  = 0.20    # Rppd.c, SalBlock to Cont, min and max
EXTBLOCK_GROW  = 0.18    # EXTBlock past the resistor poly, as Magic's own rule draws it
M1_WIDE_SPACE  = 0.22    # M1.e, a pad and its strap run parallel to the VDD rail
SPACE          = 0.48    # side by side, as the kit's rppd generator spaces them
SALBLOCK_GROW  = 0.20    # SalBlock past the resistor poly's long sides, as Magic draws it

# The kit's KLayout LVS deck takes no poly resistor whose body lies over
# drawn nBuLay, so icvara.slot cuts a slot of nBuLay under the bodies in the
# GDS.  The slot must lie inside the nBuLay that the kit's DRC derives 1.0 um
# inside the NWell band, so that the derived and drawn layers together leave
# no notch (NBL.b).
DERIVED_INSET  = 1.00


@dataclass(frozen=True)
class Segment:
    """A vertical unit segment across the VDD rail: its two Metal1 end pads,
    lower first, the outline of its poly and of its body."""
    pads: tuple
    poly: tuple
    body: tuple

    @property
    def bottom(self):
        return self.pads[0]

    @property
    def top(self):
        return self.pads[1]


def unit(cell, schematic):
    """Width and length of the one rppd size that every segment of a cell
    uses, from its schematic."""
    found = [d for d in schematic.devices if d.model == MODEL]
    if not found:
        raise LayoutError(f"{cell}: the schematic holds no {MODEL} segment")
    sizes = {(d.um("w"), d.um("l")) for d in found}
    if len(sizes) != 1:
        raise LayoutError(f"{cell}: every ladder segment must be the unit segment, "
                          f"got {' '.join(f'{w}/{l}' for w, l in sorted(sizes))} um")
    for device in found:
        if device.params.get("b", 0) != 0 or device.params.get("m", 1) != 1:
            raise LayoutError(f"{cell}: {device.name} must be one straight segment "
                              f"(b=0, m=1)")
    width, length = sizes.pop()
    if width < RPPD_WIDTH:
        raise LayoutError(f"{cell}: rppd w = {width} um is under Rppd.a ({RPPD_WIDTH} um)")
    return width, length


def head_length():
    """Poly from the end of the resistor body to the far edge of its contact row."""
    return round(SALBLOCK_CONT + RULES["Cnt.a"].value + RULES["Cnt.d"].value, 6)


def footprint(width, length):
    """Poly outline of a unit segment, width by its full length."""
    return width, round(length + 2 * head_length(), 6)


def fits(cell, length, template=TEMPLATE):
    """Refuse a body that does not cross the VDD rail with both pads clear of
    it, or that leaves the nBuLay the kit's DRC derives under the band."""
    t = template
    rail = t.rail_width / 2
    reach = SALBLOCK_CONT - RULES["M1.c1"].value        # body end to its pad's near edge
    if length / 2 + reach < rail + M1_WIDE_SPACE - 1e-9:
        raise LayoutError(f"{cell}: a {length} um segment leaves its end pads within "
                          f"M1.e of the VDD rail")
    low, high = t.nwell_band
    if t.mid - length / 2 < low + DERIVED_INSET - 1e-9 or \
            t.mid + length / 2 > high - DERIVED_INSET + 1e-9:
        raise LayoutError(f"{cell}: a {length} um segment body leaves the nBuLay the kit "
                          f"derives under the NWell band")


def clear_of_neighbours(cell, segments, width, template=TEMPLATE):
    """Refuse a body within reach of a neighbour's nBuLay, which overhangs
    every cell's sides by nbulay_overhang_x and would cover it in a row."""
    reach = template.nbulay_overhang_x
    for segment in segments:
        if segment.body[0] < reach - 1e-9 or segment.body[2] > width - reach + 1e-9:
            raise LayoutError(f"{cell}: an rppd body at x = {segment.body[0]:.3f} um lies "
                              f"within {reach} um of a side, under a neighbour's nBuLay")


def extblock(script, segments):
    """One EXTBlock mask hint around a row of segments.

    Magic writes rppd without EXTBlock (111/0), and without that layer the
    resistor is no device to either deck.  Segments side by side share one
    box, because their own boxes would leave gaps under EXTB.b (0.31 um).
    """
    x1 = min(segment.poly[0] for segment in segments)
    y1 = min(segment.poly[1] for segment in segments)
    x2 = max(segment.poly[2] for segment in segments)
    y2 = max(segment.poly[3] for segment in segments)
    script.hint("EXTBLOCK", x1 - EXTBLOCK_GROW, y1 - EXTBLOCK_GROW, x2 + EXTBLOCK_GROW,
                y2 + EXTBLOCK_GROW)


def segment(script, x, width, length, template=TEMPLATE):
    """Draw one vertical unit segment from x, its body centred on the VDD rail
    so that one end lies in each half of the cell.  The caller draws the
    EXTBlock for a row of segments."""
    t = template
    cont = RULES["Cnt.a"].value
    enclosure = RULES["Cnt.d"].value
    cap = RULES["M1.c1"].value
    head = head_length()
    low = round(round((t.mid - length / 2) / GRID) * GRID, 6)
    high = round(low + length, 6)
    y1, y2 = round(low - head, 6), round(high + head, 6)

    script.rect("poly", x, y1, x + width, low)
    script.rect("pres", x, low, x + width, high)
    script.rect("poly", x, high, x + width, y2)

    pads = []
    for bottom in (y1 + enclosure, y2 - enclosure - cont):
        script.rect("pc", x + enclosure, bottom, x + width - enclosure, bottom + cont)
        pad = (x + enclosure - cap, bottom - cap, x + width - enclosure + cap,
               bottom + cont + cap)
        script.rect("m1", *pad)
        pads.append(tuple(round(value, 6) for value in pad))
    return Segment(pads=tuple(pads), poly=(x, y1, x + width, y2), body=(x, low, x + width, high))
