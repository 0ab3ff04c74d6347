# =============================================================================
#  vbbspan.py : icvara_vbbspan_1, the 17 middle segments of the ladder
# =============================================================================

import math

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE
from . import ladder
from .frame import frame, jumper

CELL = "icvara_vbbspan_1"
TITLE = "Vbb ladder span, 17 unit rppd segments in series"
PORTS = ["T", "B", "VDD", "VSS", "VBP", "VBN"]
SITES = 25
SEGMENTS = 17
LOWER = 8

RESISTOR_SPACE = 0.48    # side by side, as the kit's rppd generator spaces them
M1_WIDE_SPACE  = 0.22    # M1.e, the straps run parallel to the VDD rail

def chain(cell, schematic):
    """The segments in series order from T to B, with their body on VBP."""
    segments = [d for d in schematic.devices if d.model == ladder.MODEL]
    if len(segments) != SEGMENTS or len(schematic.devices) != SEGMENTS:
        raise LayoutError(f"{cell}: the span holds exactly {SEGMENTS} rppd segments and "
                          f"nothing else, the schematic has {len(schematic.devices)} devices")
    by_end = {}
    for device in segments:
        if device.nets[2] != "VBP":
            raise LayoutError(f"{cell}: {device.name} body must be on VBP, the NWell band "
                              f"it is drawn over")
        for net in device.nets[:2]:
            by_end.setdefault(net, []).append(device)

    order, net = [], "T"
    while net != "B":
        following = [d for d in by_end.get(net, []) if d not in order]
        if len(following) != 1:
            raise LayoutError(f"{cell}: the segments must run in one series chain from T to "
                              f"B, net {net} breaks it")
        device = following[0]
        order.append(device)
        net = device.nets[1] if device.nets[0] == net else device.nets[0]
    if len(order) != SEGMENTS:
        raise LayoutError(f"{cell}: only {len(order)} segments lie on the chain from T to B")
    for inner, devices in by_end.items():
        if inner not in ("T", "B") and len(devices) != 2:
            raise LayoutError(f"{cell}: net {inner} joins {len(devices)} segments, not two")
    return order


def _bar(script, first, second):
    """Metal1 between two pads at the same height."""
    script.rect("m1", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])


def draw(schematic, template=TEMPLATE):
    t = template
    chain(CELL, schematic)
    width, length = ladder.unit(CELL, schematic)
    poly_w, poly_h = ladder.footprint(width, length)
    cell_width = t.width(SITES)

    # nine columns, centred in the cell
    pitch = round(width + RESISTOR_SPACE, 6)
    columns = SEGMENTS - LOWER
    used = (columns - 1) * pitch + poly_w
    if used > cell_width - RESISTOR_SPACE + 1e-9:
        raise LayoutError(f"{CELL}: {columns} columns of {width} um segments take {used:.3f} "
                          f"um, more than {SITES} sites hold")
    left = round((cell_width - used) / 2 / GRID) * GRID
    xs = [round(left + index * pitch, 6) for index in range(columns)]

    # Lower segments end just under the VDD rail, so that their top pads and
    # straps keep M1.e (0.22 um for parallel runs over 1 um) to it.
    pad_drop = RULES["Cnt.d"].value - RULES["M1.c1"].value
    poly_top = t.mid - t.rail_width / 2 - M1_WIDE_SPACE + pad_drop
    lower_y = math.floor(round((poly_top - poly_h) / GRID, 6)) * GRID
    upper_y = round(t.height - lower_y - poly_h, 6)
    body_bottom = lower_y + ladder.head_length()
    if body_bottom < t.nwell_band[0]:
        raise LayoutError(f"{CELL}: a {poly_h} um segment does not fit over the NWell band "
                          f"beside the VDD rail")

    script = frame(CELL, __name__, TITLE, SITES, t)

    # lower half from column 1 up to column 8, upper half back to column 0
    script.group("segments")
    lower = [ladder.segment(script, xs[index + 1], lower_y, width, length, block=False)
             for index in range(LOWER)]
    upper = [ladder.segment(script, xs[columns - 1 - index], upper_y, width, length,
                            block=False)
             for index in range(SEGMENTS - LOWER)]
    for row in (lower, upper):
        ladder.extblock(script, row)

    # Series order: T enters the first lower segment at its top, and each
    # segment leaves at the end where it meets the next one.
    script.group("series straps")
    ends = []
    for row, entry in ((lower, "top"), (upper, "bottom")):
        enter = entry
        for segment in row:
            leave = "bottom" if enter == "top" else "top"
            ends.append((getattr(segment, enter), getattr(segment, leave)))
            enter = leave
    crossings = 0
    for (_, leaving), (entering, _) in zip(ends, ends[1:]):
        if abs(leaving[1] - entering[1]) < 1e-9:
            _bar(script, leaving, entering)
        else:
            crossings += 1
    if crossings != 1:
        raise LayoutError(f"{CELL}: the chain crosses the VDD rail {crossings} times, not once")

    # Metal2 jumper from the last lower segment to the first upper one
    script.group("jumper across the VDD rail")
    centre = round((xs[columns - 1] + width / 2) / GRID) * GRID
    vias, landings, strip = jumper(t, centre)
    for box in landings:
        script.rect("m1", *box)
    script.rect("m2", *strip)
    for box in vias:
        script.rect("via1", *box)

    script.group("signal pins")
    script.pin("T", "m1", *ends[0][0], "inout", "signal")
    script.pin("B", "m1", *ends[-1][1], "inout", "signal")
    return script
