# =============================================================================
#  inv.py : icvara_inv_1, biased inverter in the lower half
# =============================================================================

from dataclasses import dataclass

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE
from .frame import contact_strip, frame

CELL = "icvara_inv_1"
TITLE = "biased inverter, one NMOS and one PMOS"
PORTS = ["A", "Y", "VDD", "VSS", "VBP", "VBN"]
SITES = 3

COUNTS = {1: "one", 2: "two"}


def devices(cell, schematic, model, count=1):
    found = [d for d in schematic.devices if d.model == model]
    if len(found) != count:
        raise LayoutError(f"{cell}: the schematic needs {COUNTS[count]} {model}, "
                          f"it has {len(found)}")
    return found


# -----------------------------------------------------------------------------
#  One inverter in the lower half
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Half:
    diffusions: tuple
    gate: tuple
    input_poly: tuple
    sources: tuple
    output: tuple
    input_pad: tuple
    contacts: tuple
    input_contact: tuple

    def mirrored(self, template):
        """The same shapes flipped about the VDD rail into the upper half."""
        def flip(box):
            x1, y1, x2, y2 = box
            return (x1, template.mirror(y2), x2, template.mirror(y1))

        return Half(
            diffusions=tuple((layer, flip(box)) for layer, box in self.diffusions),
            gate=flip(self.gate),
            input_poly=flip(self.input_poly),
            sources=tuple(flip(box) for box in self.sources),
            output=flip(self.output),
            input_pad=flip(self.input_pad),
            contacts=tuple((layer, flip(box)) for layer, box in self.contacts),
            input_contact=flip(self.input_contact),
        )


def fit_rows(cell, placed):
    """Refuse a device wider than the template row it is drawn in; placed
    pairs each device with its row."""
    for device, row in placed:
        room = round(row[1] - row[0], 6)
        if device.um("w") > room:
            raise LayoutError(f"{cell}: {device.name} w = {device.um('w')} um exceeds the "
                              f"template row of {room} um")


def half(cell, nmos, pmos, template=TEMPLATE, landing=None):
    """NMOS against the VSS rail and PMOS against the VDD rail on one gate,
    drain strip under the Y column, input contact one site to its left.  The
    drain strip reaches up to cover landing, a Metal1 box, when one is given."""
    t = template
    fit_rows(cell, ((nmos, t.nmos_row), (pmos, t.pmos_row)))
    if nmos.um("l") != pmos.um("l"):
        raise LayoutError(f"{cell}: one gate line needs equal lengths, "
                          f"got {nmos.um('l')} and {pmos.um('l')} um")

    cont = RULES["Cnt.a"].value
    cont_enc = RULES["Cnt.c"].value
    cont_gate = RULES["Cnt.f"].value
    poly_cap = RULES["Gat.c"].value
    length = nmos.um("l")

    # columns: drain under the Y pin, input pin one site to the left
    y_col = 2 * t.site_width
    a_col = t.site_width
    drain = (y_col - cont / 2, y_col + cont / 2)
    gate = (drain[0] - cont_gate - length, drain[0] - cont_gate)
    source = (gate[0] - cont_gate - cont, gate[0] - cont_gate)
    active_x = (source[0] - cont_enc, drain[1] + cont_enc)

    # NMOS against the VSS rail, PMOS against the VDD rail
    n_act = (t.nmos_row[0], t.nmos_row[0] + nmos.um("w"))
    p_act = (t.pmos_row[1] - pmos.um("w"), t.pmos_row[1])

    # input contact between the rows
    gap = round((n_act[1] + p_act[0]) / 2 / GRID) * GRID
    pc = (round(gap - cont / 2, 3), round(gap + cont / 2, 3))
    poly_enc = RULES["Cnt.d"].value

    # contact strips: as many cuts as fit, each strip ending in Metal1 end caps
    gap_m1 = RULES["M1.b"].value
    rail = t.rail_width / 2
    n_span = (n_act[0] + cont_enc, n_act[1] - cont_enc)
    p_span = (p_act[0] + cont_enc, p_act[1] - cont_enc)
    n_strip = contact_strip(n_span)
    p_source = contact_strip(p_span)
    p_drain = contact_strip((p_span[0], min(p_span[1], t.mid - rail - gap_m1)))

    y_half = 0.105
    top = p_drain[1] if landing is None else max(p_drain[1], landing[3])
    return Half(
        diffusions=(("ndiff", (active_x[0], n_act[0], active_x[1], n_act[1])),
                    ("pdiff", (active_x[0], p_act[0], active_x[1], p_act[1]))),
        gate=(gate[0], n_act[0] - poly_cap, gate[1], p_act[1] + poly_cap),
        input_poly=(a_col - cont / 2 - poly_enc, pc[0] - poly_enc, gate[1], pc[1] + poly_enc),
        sources=((source[0], 0, source[1], n_strip[1]),
                 (source[0], p_source[0], source[1], t.mid)),
        output=(y_col - y_half, n_strip[0], y_col + y_half, top),
        # input pad 0.36 by 0.26, so its area meets M1.d (0.09 um2)
        input_pad=(a_col - 0.18, pc[0] - 0.05, a_col + 0.18, pc[1] + 0.05),
        contacts=(("ndc", (source[0], n_strip[0], source[1], n_strip[1])),
                  ("ndc", (drain[0], n_strip[0], drain[1], n_strip[1])),
                  ("pdc", (source[0], p_source[0], source[1], p_source[1])),
                  ("pdc", (drain[0], p_drain[0], drain[1], p_drain[1]))),
        input_contact=(a_col - cont / 2, pc[0], a_col + cont / 2, pc[1]),
    )


# -----------------------------------------------------------------------------
#  icvara_inv_1
# -----------------------------------------------------------------------------

def draw(schematic, template=TEMPLATE):
    t = template
    nmos, = devices(CELL, schematic, "sg13_lv_nmos")
    pmos, = devices(CELL, schematic, "sg13_lv_pmos")
    shapes = half(CELL, nmos, pmos, t)

    script = frame(CELL, __name__, TITLE, SITES, t)

    script.group("devices")
    for layer, box in shapes.diffusions:
        script.rect(layer, *box)
    script.rect("poly", *shapes.gate)
    script.rect("poly", *shapes.input_poly)

    script.group("metal1")
    for box in shapes.sources:
        script.rect("m1", *box)
    script.rect("m1", *shapes.output)
    script.rect("m1", *shapes.input_pad)

    script.group("contacts")
    for layer, box in shapes.contacts:
        script.rect(layer, *box)
    script.rect("pc", *shapes.input_contact)

    script.group("signal pins")
    script.pin("A", "m1", *shapes.input_pad, "input", "signal")
    script.pin("Y", "m1", *shapes.output, "output", "signal")
    return script
