# =============================================================================
#  vbbspan.py : icvara_vbbspan_1, the 17 middle segments of the ladder
# =============================================================================

from ..magic import LayoutError
from ..template import GRID, TEMPLATE
from . import ladder
from .frame import frame

CELL = "icvara_vbbspan_1"
TITLE = "Vbb ladder span, 17 unit rppd segments in series"
PORTS = ["T", "B", "VDD", "VSS", "VBP", "VBN"]
SITES = 40
SEGMENTS = 17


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


def draw(schematic, template=TEMPLATE):
    t = template
    chain(CELL, schematic)
    width, length = ladder.unit(CELL, schematic)
    ladder.fits(CELL, length, t)
    cell_width = t.width(SITES)

    # one column a segment, centred in the cell
    pitch = round(width + ladder.SPACE, 6)
    used = (SEGMENTS - 1) * pitch + width
    if used > cell_width - ladder.SPACE + 1e-9:
        raise LayoutError(f"{CELL}: {SEGMENTS} columns of {width} um segments take {used:.3f} "
                          f"um, more than {SITES} sites hold")
    left = round((cell_width - used) / 2 / GRID) * GRID

    script = frame(CELL, __name__, TITLE, SITES, t)

    script.group("segments")
    segments = [ladder.segment(script, round(left + index * pitch, 6), width, length, t)
                for index in range(SEGMENTS)]
    ladder.extblock(script, segments)

    script.group("nBuLay slot under the bodies")
    ladder.slot(script, segments)

    # T enters the first segment at its lower end; the chain then alternates
    # between straps above and below the VDD rail
    script.group("series straps")
    for index, (first, second) in enumerate(zip(segments, segments[1:])):
        end = "top" if index % 2 == 0 else "bottom"
        one, other = getattr(first, end), getattr(second, end)
        script.rect("m1", one[0], one[1], other[2], one[3])

    script.group("signal pins")
    script.pin("T", "m1", *segments[0].bottom, "inout", "signal")
    last = segments[-1].top if SEGMENTS % 2 else segments[-1].bottom
    script.pin("B", "m1", *last, "inout", "signal")
    return script
