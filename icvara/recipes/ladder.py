# =============================================================================
#  ladder.py : unit rppd segment of the Vbb generator ladder
# =============================================================================

from dataclasses import dataclass

from ..magic import LayoutError
from ..template import RULES

MODEL = "rppd"

# kit rules for the unsalicided p+ poly resistor
RPPD_WIDTH     = 0.50    # Rppd.a
SALBLOCK_CONT  = 0.20    # Rppd.c, SalBlock to Cont, min and max
EXTBLOCK_GROW  = 0.18    # EXTBlock past the resistor poly, as Magic's own rule draws it


@dataclass(frozen=True)
class Segment:
    """A vertical unit segment whose poly starts at (x, y): the two Metal1
    end pads, lower first, and the outline of its poly."""
    pads: tuple
    poly: tuple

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


def segment(script, x, y, width, length, block=True):
    """Draw one vertical unit segment with its poly's lower left at (x, y),
    with its own EXTBlock unless block is false."""
    cont = RULES["Cnt.a"].value
    enclosure = RULES["Cnt.d"].value
    cap = RULES["M1.c1"].value
    head = head_length()
    top = round(y + length + 2 * head, 6)

    script.rect("poly", x, y, x + width, y + head)
    script.rect("pres", x, y + head, x + width, top - head)
    script.rect("poly", x, top - head, x + width, top)

    pads = []
    for low in (y + enclosure, top - enclosure - cont):
        script.rect("pc", x + enclosure, low, x + width - enclosure, low + cont)
        pad = (x + enclosure - cap, low - cap, x + width - enclosure + cap, low + cont + cap)
        script.rect("m1", *pad)
        pads.append(tuple(round(value, 6) for value in pad))

    drawn = Segment(pads=tuple(pads), poly=(x, y, x + width, top))
    if block:
        extblock(script, [drawn])
    return drawn
