# =============================================================================
#  nand2.py : icvara_nand2_1, biased NAND2 over both halves
# =============================================================================

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE
from .frame import contact_strip, frame, jumper
from .inv import devices, fit_rows

CELL = "icvara_nand2_1"
TITLE = "biased NAND2, NMOS stack below, one PMOS in each half"
PORTS = ["A", "B", "Y", "VDD", "VSS", "VBP", "VBN"]
SITES = 3

# kit rules the template does not carry
POLY_SPACE          = 0.18    # Gat.b
POLY_TO_ACTIVE      = 0.07    # Gat.d
POLY_CONT_TO_ACTIVE = 0.14    # Cnt.e
STRIP_HALF          = 0.105   # half of icvara_inv_1's output strip


# -----------------------------------------------------------------------------
#  Schematic
# -----------------------------------------------------------------------------

def _devices(schematic):
    """The NMOS next to Y, the one next to VSS, and the PMOS on each one's gate."""
    nmos = devices(CELL, schematic, "sg13_lv_nmos", 2)
    pmos = devices(CELL, schematic, "sg13_lv_pmos", 2)

    def channel(device):
        return {device.nets[0], device.nets[2]}

    outer = [d for d in nmos if "VSS" in channel(d)]
    inner = [d for d in nmos if "Y" in channel(d)]
    if len(outer) != 1 or len(inner) != 1 or outer[0] is inner[0]:
        raise LayoutError(f"{CELL}: the NMOS must run in series from Y to VSS")
    outer, inner = outer[0], inner[0]
    shared = channel(outer) & channel(inner)
    if len(shared) != 1 or shared & set(schematic.ports):
        raise LayoutError(f"{CELL}: the two NMOS must share one internal net")

    by_gate = {d.nets[1]: d for d in pmos}
    for device in pmos:
        if channel(device) != {"Y", "VDD"}:
            raise LayoutError(f"{CELL}: {device.name} must run from VDD to Y")
    if set(by_gate) != {inner.nets[1], outer.nets[1]} or inner.nets[1] == outer.nets[1]:
        raise LayoutError(f"{CELL}: each PMOS must share its gate with one NMOS")
    for device in schematic.devices:
        body = "VBN" if device in nmos else "VBP"
        if device.nets[3] != body:
            raise LayoutError(f"{CELL}: {device.name} body must be on {body}")
    return inner, outer, by_gate[inner.nets[1]], by_gate[outer.nets[1]]


# -----------------------------------------------------------------------------
#  Layout
# -----------------------------------------------------------------------------

def draw(schematic, template=TEMPLATE):
    t = template
    inner, outer, p_inner, p_outer = _devices(schematic)
    fit_rows(CELL, ((inner, t.nmos_row), (outer, t.nmos_row),
                    (p_inner, t.pmos_row), (p_outer, t.pmos_row)))
    lengths = {d.um("l") for d in (inner, outer, p_inner, p_outer)}
    if len(lengths) != 1:
        raise LayoutError(f"{CELL}: the gate lines need one length, got {sorted(lengths)} um")
    if inner.um("w") != outer.um("w"):
        raise LayoutError(f"{CELL}: the NMOS stack needs equal widths")
    length = lengths.pop()

    cont = RULES["Cnt.a"].value
    cont_enc = RULES["Cnt.c"].value
    cont_gate = RULES["Cnt.f"].value
    poly_cap = RULES["Gat.c"].value
    poly_enc = RULES["Cnt.d"].value
    gap_m1 = RULES["M1.b"].value
    m1_cap = RULES["M1.c1"].value
    width = t.width(SITES)
    rail = t.rail_width / 2

    # columns of the NMOS stack: VSS contact, outer gate, inner gate, Y contact
    stack = 2 * (cont_enc + cont + cont_gate + length) + POLY_SPACE
    left = round((width - stack) / 2 / GRID) * GRID
    n_act_x = (left, round(left + stack, 6))
    vss = (left + cont_enc, left + cont_enc + cont)
    outer_gate = (vss[1] + cont_gate, vss[1] + cont_gate + length)
    inner_gate = (outer_gate[1] + POLY_SPACE, outer_gate[1] + POLY_SPACE + length)
    drain = (inner_gate[1] + cont_gate, inner_gate[1] + cont_gate + cont)

    # lower PMOS on the inner gate, upper PMOS on the outer gate
    low_vdd = (inner_gate[0] - cont_gate - cont, inner_gate[0] - cont_gate)
    low_act_x = (low_vdd[0] - cont_enc, n_act_x[1])
    up_vdd = vss
    up_drain_x = (outer_gate[1] + cont_gate, outer_gate[1] + cont_gate + cont)
    up_act_x = (up_vdd[0] - cont_enc, up_drain_x[1] + cont_enc)

    # the outer gate line passes the lower PMOS on the VSS contact's side
    bypass = (low_act_x[0] - POLY_TO_ACTIVE - length, low_act_x[0] - POLY_TO_ACTIVE)
    if bypass[0] < POLY_SPACE / 2:
        raise LayoutError(f"{CELL}: the outer gate line has no room beside the lower PMOS")

    # rows: NMOS against the VSS rail, PMOS against the VDD rail
    n_act = (t.nmos_row[0], t.nmos_row[0] + inner.um("w"))
    low_act = (t.pmos_row[1] - p_inner.um("w"), t.pmos_row[1])
    up_act = (t.mirror(t.pmos_row[1]), t.mirror(t.pmos_row[1]) + p_outer.um("w"))

    # jogs of the outer gate line: above the NMOS row, and between the PMOS
    # rows at the top of the inner gate's end cap
    low_jog = (n_act[1] + POLY_TO_ACTIVE, n_act[1] + POLY_TO_ACTIVE + length)
    high_jog = (low_act[1] + poly_cap, low_act[1] + poly_cap + length)
    if low_jog[1] - n_act[1] < poly_cap - 1e-9:
        raise LayoutError(f"{CELL}: the outer gate's end cap is short of Gat.c")
    if high_jog[1] + POLY_TO_ACTIVE > up_act[0] + 1e-9:
        raise LayoutError(f"{CELL}: no room for the outer gate line between the PMOS rows")

    script = frame(CELL, __name__, TITLE, SITES, t)

    script.group("devices")
    script.rect("ndiff", n_act_x[0], n_act[0], n_act_x[1], n_act[1])
    script.rect("pdiff", low_act_x[0], low_act[0], low_act_x[1], low_act[1])
    script.rect("pdiff", up_act_x[0], up_act[0], up_act_x[1], up_act[1])
    script.rect("poly", inner_gate[0], n_act[0] - poly_cap, inner_gate[1], low_act[1] + poly_cap)
    script.rect("poly", outer_gate[0], n_act[0] - poly_cap, outer_gate[1], low_jog[1])
    script.rect("poly", bypass[0], low_jog[0], outer_gate[1], low_jog[1])
    script.rect("poly", bypass[0], low_jog[0], bypass[1], high_jog[1])
    script.rect("poly", bypass[0], high_jog[0], outer_gate[1], high_jog[1])

    # inner input contact between the lower rows, clear of the outer gate line
    gap = round((n_act[1] + low_act[0]) / 2 / GRID) * GRID
    a_pc_y = (round(gap - cont / 2, 3), round(gap + cont / 2, 3))
    a_pc_x = (bypass[1] + POLY_SPACE + poly_enc, bypass[1] + POLY_SPACE + poly_enc + cont)
    if a_pc_y[0] - poly_enc < low_jog[1] + POLY_SPACE - 1e-9 \
            or a_pc_y[1] + POLY_CONT_TO_ACTIVE > low_act[0] + 1e-9:
        raise LayoutError(f"{CELL}: no room for the {inner.nets[1]} contact between the rows")
    script.rect("poly", a_pc_x[0] - poly_enc, a_pc_y[0] - poly_enc, inner_gate[1],
                a_pc_y[1] + poly_enc)

    # contact strips: as many cuts as fit, each strip ending in Metal1 end caps
    n_strip = contact_strip((n_act[0] + cont_enc, n_act[1] - cont_enc))
    low_span = (low_act[0] + cont_enc, low_act[1] - cont_enc)
    up_span = (up_act[0] + cont_enc, up_act[1] - cont_enc)
    low_source = contact_strip(low_span)
    low_drain = contact_strip((low_span[0], min(low_span[1], t.mid - rail - gap_m1)))
    up_source = contact_strip(up_span)
    up_drain = contact_strip((max(up_span[0], t.mid + rail + gap_m1), up_span[1]))

    # outer input contact above the upper PMOS, on the input track
    track = t.site_width
    b_bottom = max(up_act[1] + POLY_CONT_TO_ACTIVE, up_source[1] + gap_m1 + m1_cap)
    b_bottom = round(b_bottom / GRID) * GRID
    b_pc_y = (b_bottom, round(b_bottom + cont, 3))
    b_pc_x = (track - cont / 2, track + cont / 2)
    script.rect("poly", outer_gate[0], high_jog[0], outer_gate[1], b_pc_y[1] + poly_enc)
    script.rect("poly", b_pc_x[0] - poly_enc, b_pc_y[0] - poly_enc, outer_gate[1],
                b_pc_y[1] + poly_enc)

    # jumper from the Y column below the VDD rail to the upper drain above it
    y_col = round((drain[0] + drain[1]) / 2, 6)
    vias, landings, strip = jumper(t, y_col)
    y_strip = (landings[0][0], landings[0][2])

    script.group("metal1")
    script.rect("m1", vss[0], 0, vss[1], n_strip[1])
    script.rect("m1", low_vdd[0], low_source[0], low_vdd[1], t.mid)
    script.rect("m1", up_vdd[0], t.mid, up_vdd[1], up_source[1])
    script.rect("m1", y_strip[0], n_strip[0], y_strip[1], landings[0][3])
    script.rect("m1", up_drain_x[0], landings[1][1], up_drain_x[1], up_drain[1])
    script.rect("m1", up_drain_x[0], landings[1][1], *landings[1][2:])
    # input pads reach 0.18 to the left of the track, as icvara_inv_1's pad
    a_pad = (track - 0.18, a_pc_y[0] - m1_cap, a_pc_x[1], a_pc_y[1] + m1_cap)
    b_pad = (track - 0.18, b_pc_y[0] - m1_cap, track + 0.18, b_pc_y[1] + m1_cap)
    # output pad over the NMOS drain, reaching the output track
    y_pad = (2 * track - STRIP_HALF, n_strip[0], y_strip[1], n_strip[1])
    if y_pad[0] - vss[1] < gap_m1 or y_strip[0] - a_pad[2] < gap_m1:
        raise LayoutError(f"{CELL}: the output pad has no room beside its neighbours")
    script.rect("m1", *a_pad)
    script.rect("m1", *b_pad)
    script.rect("m1", *y_pad)

    script.group("contacts")
    script.rect("ndc", vss[0], n_strip[0], vss[1], n_strip[1])
    script.rect("ndc", drain[0], n_strip[0], drain[1], n_strip[1])
    script.rect("pdc", low_vdd[0], low_source[0], low_vdd[1], low_source[1])
    script.rect("pdc", drain[0], low_drain[0], drain[1], low_drain[1])
    script.rect("pdc", up_vdd[0], up_source[0], up_vdd[1], up_source[1])
    script.rect("pdc", up_drain_x[0], up_drain[0], up_drain_x[1], up_drain[1])
    script.rect("pc", a_pc_x[0], a_pc_y[0], a_pc_x[1], a_pc_y[1])
    script.rect("pc", b_pc_x[0], b_pc_y[0], b_pc_x[1], b_pc_y[1])

    script.group("output jumper")
    script.rect("m2", *strip)
    for box in vias:
        script.rect("via1", *box)

    script.group("signal pins")
    script.pin(inner.nets[1], "m1", *a_pad, "input", "signal")
    script.pin(outer.nets[1], "m1", *b_pad, "input", "signal")
    script.pin("Y", "m1", *y_pad, "output", "signal")
    return script
