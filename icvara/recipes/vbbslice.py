# =============================================================================
#  vbbslice.py : icvara_vbbslice_1, one bit of the Vbb generator
# =============================================================================

import math
from dataclasses import dataclass

from ..magic import LayoutError
from ..template import GRID, RULES, TEMPLATE, snap
from . import ladder
from .frame import contact_strip, frame, jumper, via1_halves
from .inv import devices, fit_rows, half

CELL = "icvara_vbbslice_1"
TITLE = "Vbb generator slice, codes 1 to 7"
PORTS = ["SEL", "PT", "PB", "NT", "NB", "VDD", "VSS", "VBP", "VBN"]
SITES = 15

# pass PMOS four fingers a PMOS row on shared gate lines, pass NMOS all in
# the lower NMOS row
PMOS_FINGERS = 8
NMOS_FINGERS = 6

# kit rules the template does not carry
ACTIVE_SPACE     = 0.21    # Act.b
POLY_SPACE       = 0.18    # Gat.b
POLY_TO_ACTIVE   = 0.07    # Gat.d
PC_TO_ACTIVE     = 0.14    # Cnt.e
SALBLOCK_TO_GATE = 0.20    # Sal.d, to unrelated Activ or GatPoly

# Metal1 sizes: a pad as icvara_inv_1's input pad, a wire wide enough for a
# Via1 and its side enclosure
PAD_HALF  = 0.18
PAD       = 0.26
WIRE      = 0.21


# -----------------------------------------------------------------------------
#  Schematic
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    select_n: object
    select_p: object
    pass_p: object
    pass_n: object
    p_segment: object
    n_segment: object
    unit: tuple


def _channel(device):
    return {device.nets[0], device.nets[2]}


def _one(cell, found, what):
    if len(found) != 1:
        raise LayoutError(f"{cell}: the schematic needs one {what}, it has {len(found)}")
    return found[0]


def _devices(cell, schematic, tied):
    """The select inverter, the two pass devices and the two segments.  With
    tied set the P segment starts at VDD and the N segment ends at VSS."""
    top, bottom = ("VDD", "VSS") if tied else ("PT", "NB")
    nmos = devices(cell, schematic, "sg13_lv_nmos", 2)
    pmos = devices(cell, schematic, "sg13_lv_pmos", 2)
    segments = devices(cell, schematic, ladder.MODEL, 2)
    unit = ladder.unit(cell, schematic)

    select_n = _one(cell, [d for d in nmos if d.nets[1] == "SEL" and "VSS" in _channel(d)
                           and "VBN" not in _channel(d)], "select NMOS from VSS on SEL")
    output = (_channel(select_n) - {"VSS"}).pop()
    if output in schematic.ports:
        raise LayoutError(f"{cell}: the select inverter must drive an internal net, "
                          f"not {output}")
    select_p = _one(cell, [d for d in pmos if d.nets[1] == "SEL"
                           and _channel(d) == {"VDD", output}],
                    f"select PMOS from VDD to {output} on SEL")
    pass_p = _one(cell, [d for d in pmos if d.nets[1] == output
                         and _channel(d) == {"VBP", top}],
                  f"pass PMOS from {top} to VBP on {output}")
    pass_n = _one(cell, [d for d in nmos if d.nets[1] == "SEL"
                         and _channel(d) == {"VBN", bottom}],
                  f"pass NMOS from {bottom} to VBN on SEL")
    p_segment = _one(cell, [r for r in segments if set(r.nets[:2]) == {top, "PB"}],
                     f"P segment from {top} to PB")
    n_segment = _one(cell, [r for r in segments if set(r.nets[:2]) == {"NT", bottom}],
                     f"N segment from NT to {bottom}")

    for device, body in ((select_n, "VBN"), (pass_n, "VBN"), (select_p, "VBP"),
                         (pass_p, "VBP"), (p_segment, "VBP"), (n_segment, "VBP")):
        if device.nets[-1] != body:
            raise LayoutError(f"{cell}: {device.name} body must be on {body}")
    for device, drawn in ((select_n, 1), (select_p, 1), (pass_p, PMOS_FINGERS),
                          (pass_n, NMOS_FINGERS)):
        count = device.params.get("m", 1)
        if count != drawn or device.params.get("ng", 1) != 1:
            raise LayoutError(f"{cell}: {device.name} must be m={drawn} fingers of ng=1, "
                              f"it has m={count:g} ng={device.params.get('ng', 1):g}")
    lengths = {d.um("l") for d in (select_n, select_p, pass_p, pass_n)}
    if len(lengths) != 1:
        raise LayoutError(f"{cell}: the gate lines need one length, got {sorted(lengths)} um")
    return Parts(select_n, select_p, pass_p, pass_n, p_segment, n_segment, unit)


# -----------------------------------------------------------------------------
#  Finger rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Fingers:
    """Fingers on shared diffusion: the active box, the centres of the
    contact strips from left to right, and each gate's x span."""
    active: tuple
    strips: tuple
    gates: tuple


def fingers(x, count, length, y1, y2):
    cont = RULES["Cnt.a"].value
    enclosure = RULES["Cnt.c"].value
    gap = RULES["Cnt.f"].value
    strips, gates = [], []
    centre = x + enclosure + cont / 2
    for _ in range(count):
        strips.append(round(centre, 6))
        gate = round(centre + cont / 2 + gap, 6)
        gates.append((gate, round(gate + length, 6)))
        centre = gate + length + gap + cont / 2
    strips.append(round(centre, 6))
    right = round(centre + cont / 2 + enclosure, 6)
    return Fingers(active=(x, y1, right, y2), strips=tuple(strips), gates=tuple(gates))


def flip(template, box):
    x1, y1, x2, y2 = box
    return (x1, template.mirror(y2), x2, template.mirror(y1))


def _strip(x, span):
    half_cont = RULES["Cnt.a"].value / 2
    return (x - half_cont, span[0], x + half_cont, span[1])


def _landing(x, y):
    """Via1 box as Magic paints it and its Metal1 landing, at (x, y)."""
    box, _, reach = via1_halves()
    return (x - box, y - box, x + box, y + box), (x - WIRE / 2, y - reach, x + WIRE / 2,
                                                  y + reach)


def _snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def _on_site(box, template):
    """A pin box grown in x to hold the nearest site line with PAD_HALF
    either side, where the router drops its Via1."""
    x1, y1, x2, y2 = box
    line = round((x1 + x2) / 2 / template.site_width) * template.site_width
    return (min(x1, snap(line - PAD_HALF)), y1, max(x2, snap(line + PAD_HALF)), y2)


# -----------------------------------------------------------------------------
#  Layout
# -----------------------------------------------------------------------------

def draw_slice(cell, generator, title, sites, schematic, template=TEMPLATE, tied=False):
    """The slice with its P and N segments in two columns across the VDD rail,
    right of the PMOS rows.  With tied set the P segment and the pass PMOS
    start on the VDD rail and the N segment and the pass NMOS end on the VSS
    rail, so PT and NB have no pin."""
    t = template
    parts = _devices(cell, schematic, tied)
    fit_rows(cell, ((parts.pass_n, t.nmos_row), (parts.pass_p, t.pmos_row)))
    unit_width, unit_length = parts.unit
    length = parts.pass_p.um("l")
    width = t.width(sites)
    inverter = half(cell, parts.select_n, parts.select_p, t)

    cont = RULES["Cnt.a"].value
    enclosure = RULES["Cnt.c"].value
    poly_enc = RULES["Cnt.d"].value
    gap_m1 = RULES["M1.b"].value
    m1_cap = RULES["M1.c1"].value
    poly_cap = RULES["Gat.c"].value
    rail = t.rail_width / 2
    _, _, reach = via1_halves()
    below_vdd = t.mid - rail - gap_m1

    # pass rows beside the inverter
    start = round(inverter.diffusions[0][1][2] + ACTIVE_SPACE, 6)
    n_act = (t.nmos_row[0], round(t.nmos_row[0] + parts.pass_n.um("w"), 6))
    p_act = (round(t.pmos_row[1] - parts.pass_p.um("w"), 6), t.pmos_row[1])
    nrow = fingers(start, NMOS_FINGERS, length, *n_act)
    prow = fingers(start, PMOS_FINGERS // 2, length, *p_act)

    # contact strips, M1.b short of the VDD rail unless on its net
    p_span = (p_act[0] + enclosure, p_act[1] - enclosure)
    p_short = contact_strip((p_span[0], min(p_span[1], below_vdd)))
    p_top = contact_strip(p_span) if tied else p_short
    n_strip = contact_strip((n_act[0] + enclosure, n_act[1] - enclosure))

    # Metal1 tracks in the lower channel, from the top: the track of the
    # SELB contact, as high as the contact may sit under the PMOS rows, then
    # the NB bar.  The VBN drains take their Via1 on the rail, or below the
    # NB bar with a Metal2 stub up to a rail that lies higher.
    lowest = min(p_act[0], inverter.diffusions[1][1][1])
    pc_y = snap(lowest - max(PC_TO_ACTIVE, POLY_TO_ACTIVE + poly_enc) - cont / 2)
    track = (round(pc_y - PAD / 2, 6), round(pc_y + PAD / 2, 6))
    if track[1] + gap_m1 > min(p_short[0], p_top[0]) + 1e-9:
        raise LayoutError(f"{cell}: no room for the SELB track under the PMOS row")
    nb_bar = (round(track[0] - gap_m1 - PAD, 6), round(track[0] - gap_m1, 6))
    if nb_bar[0] < n_strip[1] + gap_m1 - 1e-9:
        raise LayoutError(f"{cell}: no room for the NB bar above the NMOS row")
    vbn_via = min(t.vbn_rails[0], round(nb_bar[0] - gap_m1 - reach, 6))

    # segment columns across the VDD rail right of the PMOS rows, P then N,
    # their SalBlock Sal.d clear of the PMOS Activ
    ladder.fits(cell, unit_length, t)
    p_column = _snap_up(prow.active[2] + ladder.SALBLOCK_GROW + SALBLOCK_TO_GATE)
    n_column = round(p_column + unit_width + ladder.SPACE, 6)
    need = round(n_column + unit_width + t.nbulay_overhang_x, 6)
    if need > width + 1e-9:
        raise LayoutError(f"{cell}: the segments need {need:.3f} um, more than the "
                          f"{sites} sites of {width} um")

    script = frame(cell, generator, title, sites, t)

    script.group("select inverter")
    for layer, box in inverter.diffusions:
        script.rect(layer, *box)
    script.rect("poly", *inverter.gate)
    script.rect("poly", *inverter.input_poly)

    script.group("pass devices")
    script.rect("ndiff", *nrow.active)
    script.rect("pdiff", *prow.active)
    script.rect("pdiff", *flip(t, prow.active))

    # SEL gates joined to the inverter's gate line above the row
    sel_bar = (round(n_act[1] + POLY_TO_ACTIVE, 6), round(n_act[1] + POLY_TO_ACTIVE + length, 6))
    for x1, x2 in nrow.gates:
        script.rect("poly", x1, n_act[0] - poly_cap, x2, sel_bar[1])
    script.rect("poly", inverter.gate[0], sel_bar[0], nrow.gates[-1][1], sel_bar[1])

    # SELB gates through both PMOS rows, joined below the lower one
    pc_x = snap(inverter.gate[2] + POLY_SPACE + poly_enc + cont / 2)
    selb_bar = (round(pc_y - length / 2, 6), round(pc_y + length / 2, 6))
    pc = (pc_x - cont / 2, pc_y - cont / 2, pc_x + cont / 2, pc_y + cont / 2)
    pc_poly = (pc[0] - poly_enc, pc[1] - poly_enc, pc[2] + poly_enc, pc[3] + poly_enc)
    for x1, x2 in prow.gates:
        script.rect("poly", x1, selb_bar[0], x2, t.mirror(p_act[0]) + poly_cap)
    script.rect("poly", *pc_poly)
    script.rect("poly", pc_poly[2], selb_bar[0], prow.gates[-1][1], selb_bar[1])

    script.group("ladder segments")
    p_seg = ladder.segment(script, p_column, unit_width, unit_length, t)
    n_seg = ladder.segment(script, n_column, unit_width, unit_length, t)
    ladder.extblock(script, [p_seg, n_seg])
    ladder.clear_of_neighbours(cell, [p_seg, n_seg], width, t)

    script.group("contacts")
    for layer, box in inverter.contacts:
        script.rect(layer, *box)
    script.rect("pc", *inverter.input_contact)
    script.rect("pc", *pc)
    for x in nrow.strips:
        script.rect("ndc", *_strip(x, n_strip))
    for index, x in enumerate(prow.strips):
        span = p_top if index % 2 == 0 else p_short
        script.rect("pdc", *_strip(x, span))
        script.rect("pdc", *flip(t, _strip(x, span)))

    script.group("select inverter metal1")
    for box in inverter.sources:
        script.rect("m1", *box)
    script.rect("m1", *inverter.output)
    script.rect("m1", *inverter.input_pad)
    selb_tab = (inverter.output[0], track[0], pc[2] + m1_cap, track[1])
    script.rect("m1", *selb_tab)

    script.group("pass NMOS metal1")
    half_cont = cont / 2
    vias = []
    for index, x in enumerate(nrow.strips):
        if index % 2 == 0:
            via, landing = _landing(x, vbn_via)
            script.rect("m1", x - half_cont, n_strip[0], x + half_cont, landing[3])
            script.rect("m1", *landing)
            vias.append(via)
            if vbn_via < t.vbn_rails[0]:
                script.rect("m2", landing[0], landing[1], landing[2], t.vbn_rails[0])
        else:
            low = 0 if tied else n_strip[0]
            script.rect("m1", x - half_cont, low, x + half_cont, nb_bar[1])
    sources = nrow.strips[1::2]
    nb_box = _on_site((n_seg.bottom[0], nb_bar[0], n_seg.bottom[2], n_seg.bottom[3]), t)
    script.rect("m1", sources[0] - half_cont, nb_bar[0], nb_box[2], nb_bar[1])
    script.rect("m1", *nb_box)

    script.group("pass PMOS metal1")
    jumpers = []
    for index, x in enumerate(prow.strips):
        if index % 2:
            via, landing = _landing(x, t.vbp_rails[0])
            strip = (x - half_cont, min(p_short[0], landing[1]), x + half_cont,
                     max(p_short[1], landing[3]))
            for box in (strip, landing):
                script.rect("m1", *box)
                script.rect("m1", *flip(t, box))
            vias += [via, flip(t, via)]
        elif tied:
            strip = (x - half_cont, p_top[0], x + half_cont, t.mid)
            script.rect("m1", *strip)
            script.rect("m1", *flip(t, strip))
        else:
            jumper_vias, landings, m2 = jumper(t, x)
            strip = (x - half_cont, p_top[0], x + half_cont, landings[0][3])
            script.rect("m1", *strip)
            script.rect("m1", *flip(t, strip))
            for box in landings:
                script.rect("m1", *box)
            jumpers.append((jumper_vias, m2))

    # P segment's upper pad, on PT or on the VDD rail
    near = p_seg.top
    outer = prow.strips[-1]
    script.rect("m1", outer - half_cont, near[1], near[0], near[3])
    if tied:
        script.rect("m1", near[0], t.mid, near[2], near[3])

    # PT bar above the upper row
    pt_bar = None
    if not tied:
        upper_vbp = t.mirror(min(p_short[0], t.vbp_rails[0] - reach))
        pt_bar = (prow.strips[0] - half_cont, round(upper_vbp + gap_m1, 6),
                  prow.strips[-1] + half_cont, round(upper_vbp + gap_m1 + PAD, 6))
        for x in prow.strips[::2]:
            script.rect("m1", x - half_cont, t.mirror(p_top[1]), x + half_cont, pt_bar[3])
        script.rect("m1", *pt_bar)

    script.group("ladder pins")
    pb_pad = _on_site(p_seg.bottom, t)
    nt_pad = _on_site(n_seg.top, t)
    for box, pad in ((pb_pad, p_seg.bottom), (nt_pad, n_seg.top)):
        if box != pad:
            script.rect("m1", *box)

    script.group("vias")
    for via in vias:
        script.rect("via1", *via)
    for jumper_vias, m2 in jumpers:
        script.rect("m2", *m2)
        for via in jumper_vias:
            script.rect("via1", *via)

    script.group("signal pins")
    script.pin("SEL", "m1", *inverter.input_pad, "input", "signal")
    script.pin("PB", "m1", *pb_pad, "inout", "signal")
    script.pin("NT", "m1", *nt_pad, "inout", "signal")
    if not tied:
        script.pin("PT", "m1", *pt_bar, "inout", "signal")
        script.pin("NB", "m1", *nb_box, "inout", "signal")
    return script


def draw(schematic, template=TEMPLATE):
    return draw_slice(CELL, __name__, TITLE, SITES, schematic, template)
