# =============================================================================
#  inv2.py : icvara_inv_2, biased inverter in both halves
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import frame, jumper
from .inv import devices, half

CELL = "icvara_inv_2"
TITLE = "biased inverter, X2 drive, one NMOS and one PMOS a half"
PORTS = ["A", "Y", "VDD", "VSS", "VBP", "VBN"]
SITES = 3


def draw(schematic, template=TEMPLATE):
    t = template
    nmos = devices(CELL, schematic, "sg13_lv_nmos", 2)
    pmos = devices(CELL, schematic, "sg13_lv_pmos", 2)
    lengths = {device.um("l") for device in nmos + pmos}
    if len(lengths) != 1:
        raise LayoutError(f"{CELL}: one gate line needs equal lengths, "
                          f"got {' '.join(str(length) for length in sorted(lengths))} um")

    # first NMOS and PMOS in the lower half, the second pair mirrored above
    vias, landings, strip = jumper(t, 2 * t.site_width)
    lower = half(CELL, nmos[0], pmos[0], t, landings[0])
    upper = half(CELL, nmos[1], pmos[1], t, landings[0]).mirrored(t)

    script = frame(CELL, __name__, TITLE, SITES, t)

    # one gate line from the lower NMOS to the upper one, under the VDD rail
    script.group("devices")
    for shapes in (lower, upper):
        for layer, box in shapes.diffusions:
            script.rect(layer, *box)
    script.rect("poly", lower.gate[0], lower.gate[1], lower.gate[2], upper.gate[3])
    script.rect("poly", *lower.input_poly)

    script.group("metal1")
    for shapes in (lower, upper):
        for box in shapes.sources:
            script.rect("m1", *box)
        script.rect("m1", *shapes.output)
    script.rect("m1", *lower.input_pad)

    script.group("contacts")
    for shapes in (lower, upper):
        for layer, box in shapes.contacts:
            script.rect(layer, *box)
    script.rect("pc", *lower.input_contact)

    # Metal2 jumper between the two drain strips
    script.group("output jumper")
    script.rect("m2", *strip)
    for box in vias:
        script.rect("via1", *box)

    # The Y pins stop short of the vias, because Magic shrinks a label over a
    # Via1 to a sliver of its Metal1, and the LEF pin with it.
    script.group("signal pins")
    script.pin("A", "m1", *lower.input_pad, "input", "signal")
    x1, y1, x2, _ = lower.output
    script.pin("Y", "m1", x1, y1, x2, vias[0][1], "output", "signal")
    x1, _, x2, y2 = upper.output
    script.pin("Y", "m1", x1, vias[1][3], x2, y2, "output", "signal")
    return script
