# =============================================================================
#  vbbspan.py : icvara_vbbspan_1, the 17 middle segments of the ladder
# =============================================================================

import math

from ..magic import LayoutError
from ..template import GRID, TEMPLATE
from . import ladder, tap
from .frame import frame, via1_halves

CELL = "icvara_vbbspan_1"
TITLE = "Vbb ladder span, 17 unit rppd segments in series"
PORTS = ["T", "B", "VDD", "VSS", "VBP", "VBN"]
SITES = 47
SEGMENTS = 17

# Ties of a tap after the tenth segment keep every run between taps in a row
# under the tap pitch (28 sites), as a tap cell there would.
LEFT = 10                # segments left of the tap
TAP_SITE = 26            # first site of the tap
TAP_MARGIN = 0.405       # resistor poly to the tap's sides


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


def _columns(start, end, count, width, pitch):
    """x of count columns between start and end, packed against end."""
    used = (count - 1) * pitch + width
    if used > end - start + 1e-9:
        raise LayoutError(f"{CELL}: {count} columns of {width} um segments take {used:.3f} "
                          f"um, more than the {end - start:.3f} um between "
                          f"{start:.3f} and {end:.3f} hold")
    left = math.ceil(round((end - used) / GRID, 6)) * GRID
    return [round(left + index * pitch, 6) for index in range(count)]


def draw(schematic, template=TEMPLATE):
    t = template
    chain(CELL, schematic)
    width, length = ladder.unit(CELL, schematic)
    ladder.fits(CELL, length, t)
    cell_width = t.width(SITES)
    tap_x = (t.width(TAP_SITE), t.width(TAP_SITE + tap.SITES))

    # each group packed against the tap, clear of the neighbours' nBuLay
    pitch = round(width + ladder.SPACE, 6)
    reach = t.nbulay_overhang_x
    right = _columns(tap_x[1] + TAP_MARGIN, cell_width - reach, SEGMENTS - LEFT, width, pitch)
    right = [round(x - (right[0] - tap_x[1] - TAP_MARGIN), 6) for x in right]
    xs = _columns(reach, tap_x[0] - TAP_MARGIN, LEFT, width, pitch) + right

    # the tap's own columns carry no pSD band, as a tap cell's do not
    script = frame(CELL, __name__, TITLE, SITES, t, psd_band=False)
    for x1, x2 in ((0, tap_x[0]), (tap_x[1], cell_width)):
        script.hint("PSD", x1, t.psd_band[0], x2, t.psd_band[1])

    script.group("segments")
    segments = [ladder.segment(script, x, width, length, t) for x in xs]
    ladder.clear_of_neighbours(CELL, segments, cell_width, t)
    for row in (segments[:LEFT], segments[LEFT:]):
        ladder.extblock(script, row)

    tap.ties(script, t, *tap_x)

    # T enters the first segment at its lower end; the chain then alternates
    # between straps above and below the VDD rail
    script.group("series straps")
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        end = "top" if index % 2 == 0 else "bottom"
        one, other = getattr(first, end), getattr(second, end)
        if index == LEFT - 1:
            continue
        script.rect("m1", one[0], one[1], other[2], one[3])

    # Across the tap the strap runs on Metal2 between the VBP rails, because
    # on Metal1 it would pass within M1.b of the tap's ntap straps.
    script.group("strap across the tap")
    if LEFT % 2 == 1:
        raise LayoutError(f"{CELL}: the strap across the tap must join lower pads")
    box, side, reach = via1_halves()
    first, second = segments[LEFT - 1].bottom, segments[LEFT].bottom
    y = round((first[1] + first[3]) / 2 / GRID) * GRID
    centres = [round((pad[0] + pad[2]) / 2 / GRID) * GRID for pad in (first, second)]
    for x in centres:
        script.rect("via1", x - box, y - box, x + box, y + box)
    script.rect("m2", centres[0] - reach, y - side, centres[1] + reach, y + side)

    script.group("signal pins")
    script.pin("T", "m1", *segments[0].bottom, "inout", "signal")
    last = segments[-1].top if SEGMENTS % 2 else segments[-1].bottom
    script.pin("B", "m1", *last, "inout", "signal")
    return script
