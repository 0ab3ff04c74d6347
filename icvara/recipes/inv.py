# =============================================================================
#  inv.py : icvara_inv_1, biased inverter in the lower half
# =============================================================================

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE
from .frame import contact_strip, frame

CELL = "icvara_inv_1"
TITLE = "biased inverter, one NMOS and one PMOS"
PORTS = ["A", "Y", "VDD", "VSS", "VBP", "VBN"]
SITES = 3


def _device(schematic, model):
    found = [d for d in schematic.devices if d.model == model]
    if len(found) != 1:
        raise LayoutError(f"{CELL}: the schematic needs one {model}, it has {len(found)}")
    return found[0]


def draw(schematic, template=TEMPLATE):
    t = template
    nmos = _device(schematic, "sg13_lv_nmos")
    pmos = _device(schematic, "sg13_lv_pmos")
    for device, row in ((nmos, t.nmos_row), (pmos, t.pmos_row)):
        room = round(row[1] - row[0], 6)
        if device.um("w") > room:
            raise LayoutError(f"{CELL}: {device.name} w = {device.um('w')} um exceeds the "
                              f"template row of {room} um")
    if nmos.um("l") != pmos.um("l"):
        raise LayoutError(f"{CELL}: one gate line needs equal lengths, "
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

    script = frame(CELL, __name__, TITLE, SITES, t)

    script.group("devices")
    script.rect("ndiff", active_x[0], n_act[0], active_x[1], n_act[1])
    script.rect("pdiff", active_x[0], p_act[0], active_x[1], p_act[1])
    script.rect("poly", gate[0], n_act[0] - poly_cap, gate[1], p_act[1] + poly_cap)

    # input contact between the rows
    gap = round((n_act[1] + p_act[0]) / 2 / GRID) * GRID
    pc = (round(gap - cont / 2, 3), round(gap + cont / 2, 3))
    poly_enc = RULES["Cnt.d"].value
    script.rect("poly", a_col - cont / 2 - poly_enc, pc[0] - poly_enc, gate[1], pc[1] + poly_enc)

    # contact strips: as many cuts as fit, each strip ending in Metal1 end caps
    gap_m1 = RULES["M1.b"].value
    rail = t.rail_width / 2
    n_span = (n_act[0] + cont_enc, n_act[1] - cont_enc)
    p_span = (p_act[0] + cont_enc, p_act[1] - cont_enc)
    n_strip = contact_strip(n_span)
    p_source = contact_strip(p_span)
    p_drain = contact_strip((p_span[0], min(p_span[1], t.mid - rail - gap_m1)))

    script.group("metal1")
    script.rect("m1", source[0], 0, source[1], n_strip[1])
    script.rect("m1", source[0], p_source[0], source[1], t.mid)
    y_half = 0.105
    y_strip = (y_col - y_half, n_strip[0], y_col + y_half, p_drain[1])
    script.rect("m1", *y_strip)
    # input pad 0.36 by 0.26, so its area meets M1.d (0.09 um2)
    a_pad = (a_col - 0.18, pc[0] - 0.05, a_col + 0.18, pc[1] + 0.05)
    script.rect("m1", *a_pad)

    script.group("contacts")
    script.rect("ndc", source[0], n_strip[0], source[1], n_strip[1])
    script.rect("ndc", drain[0], n_strip[0], drain[1], n_strip[1])
    script.rect("pdc", source[0], p_source[0], source[1], p_source[1])
    script.rect("pdc", drain[0], p_drain[0], drain[1], p_drain[1])
    script.rect("pc", a_col - cont / 2, pc[0], a_col + cont / 2, pc[1])

    script.group("signal pins")
    script.pin("A", "m1", *a_pad, "input", "signal")
    script.pin("Y", "m1", *y_strip, "output", "signal")
    return script
