# =============================================================================
#  frame.py : rails, wells and bias rails common to every cell
# =============================================================================

from ..magic import CellScript, LayoutError
from ..template import GRID, RULES, TEMPLATE


def supply_rails(script, template, width, rails):
    """Metal1 rails across the cell, each a pin, given as (y, name, use)."""
    script.group("supply rails")
    half = template.rail_width / 2
    for y, name, use in rails:
        script.rect("m1", 0, y - half, width, y + half)
        script.pin(name, "m1", 0, y - half, width, y + half, "inout", use)


def frame(cell, generator, title, sites, template=TEMPLATE, psd_band=True,
          lef_class="CORE"):
    t = template
    width = t.width(sites)
    height = t.height
    script = CellScript(cell=cell, generator=generator, title=title, width=width,
                        height=height, lef_class=lef_class, site=t.site)
    supply_rails(script, t, width, ((0.0, "VSS", "ground"), (t.mid, "VDD", "power"),
                                    (height, "VSS", "ground")))

    # wells: NWell band on VBP, p-well halves on VBN, nBuLay under all
    script.group("wells")
    low, high = t.nwell_band
    script.rect("dnwell", -t.nbulay_overhang_x, -t.nbulay_overhang_y,
                width + t.nbulay_overhang_x, height + t.nbulay_overhang_y)
    script.rect("nwell", -t.nwell_overhang, low, width + t.nwell_overhang, high)
    script.rect("pwell", 0, 0, width, low)
    script.rect("pwell", 0, high, width, height)
    if psd_band:
        script.hint("PSD", 0, t.psd_band[0], width, t.psd_band[1])

    script.group("well labels")
    tag = 0.20
    centre = width / 2
    vbp_y = (t.mid + high) / 2
    script.pin("VBP", "nwell", centre - tag / 2, vbp_y - tag / 2, centre + tag / 2,
               vbp_y + tag / 2, "inout", "power")
    vbn_y = (t.nmos_row[1] + low) / 2
    for y in (vbn_y, t.mirror(vbn_y)):
        script.text("VBN", "pwell", centre - tag / 2, y - tag / 2, centre + tag / 2, y + tag / 2)

    # bias rails on Metal2
    script.group("bias rails")
    half = t.bias_rail_width / 2
    for name, use, rails in (("VBN", "ground", t.vbn_rails), ("VBP", "power", t.vbp_rails)):
        for y in rails:
            script.rect("m2", 0, y - half, width, y + half)
            script.pin(name, "m2", 0, y - half, width, y + half, "inout", use)
    return script


def cap_frame(cell, generator, title, sites, template=TEMPLATE, lef_class="CORE",
              outer_side=False):
    """Single-height ring cell: VSS on the island edge, VDD on the outer one,
    and the NWell ring over nBuLay along the island edge."""
    t = template
    width = t.width(sites)
    height = t.row_height
    script = CellScript(cell=cell, generator=generator, title=title, width=width,
                        height=height, lef_class=lef_class, site=t.cap_site)
    supply_rails(script, t, width, ((0.0, "VSS", "ground"), (height, "VDD", "power")))

    # the corner carries the ring on to its outer edge, flush with the endcaps
    script.group("ring")
    ring = t.ring_width
    left_nwell = ring if outer_side else t.cap_nwell_overhang
    left_nbulay = ring if outer_side else t.cap_nbulay_overhang
    script.rect("dnwell", -left_nbulay, 0, width + t.cap_nbulay_overhang, ring)
    script.rect("nwell", -left_nwell, 0, width + t.cap_nwell_overhang, ring)

    script.group("well label")
    tag = 0.20
    script.pin("VBP", "nwell", width / 2 - tag / 2, ring / 2 - tag / 2, width / 2 + tag / 2,
               ring / 2 + tag / 2, "inout", "power")
    return script


def contact_strip(span):
    """Contact area in span holding the most cuts, centred, with Metal1 end caps."""
    cont = RULES["Cnt.a"].value
    pitch = cont + RULES["Cnt.b"].value
    cap = RULES["M1.c1"].value
    cuts = int((span[1] - span[0] - 2 * cap + RULES["Cnt.b"].value) / pitch + 1e-9)
    if cuts < 1:
        raise LayoutError(f"no contact fits between {span[0]} and {span[1]} um")
    length = cuts * pitch - RULES["Cnt.b"].value + 2 * cap
    centre = round((span[0] + span[1]) / 2 / GRID) * GRID
    low = round(centre - length / 2, 3)
    return low, round(low + length, 3)


def via1_halves():
    """Half sizes about a Via1's centre: the box as Magic paints it, the
    metals on the long sides and the metals' end caps."""
    via = RULES["V1.a"].value
    # Magic's via1 box is 5 nm larger than the cut on each side, and both
    # metals keep 0.01 um past the cut on the long sides
    return via / 2 + 0.005, via / 2 + 0.01, via / 2 + RULES["V1.c1"].value


def jumper(template, x):
    """Metal2 jumper at x across the VDD rail: the Via1 boxes as Magic paints
    them, their Metal1 landings and the Metal2 strip, lower side first."""
    t = template
    box, side, reach = via1_halves()
    low = t.mid - t.rail_width / 2 - RULES["M1.b"].value - reach
    centres = (low, t.mirror(low))
    vias = [(x - box, y - box, x + box, y + box) for y in centres]
    landings = [(x - side, y - reach, x + side, y + reach) for y in centres]
    strip = (x - side, landings[0][1], x + side, landings[1][3])
    return vias, landings, strip
