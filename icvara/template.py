# =============================================================================
#  template.py : double-height cell template for icvara cells
# =============================================================================
"""Geometry shared by every icvara layout recipe, in um, with the kit rules
that fix it.  ``check`` tests a template against those rules."""

from dataclasses import dataclass, fields, replace

GRID = 0.005


# -----------------------------------------------------------------------------
#  Kit rules that the template answers
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


RULES = {rule.name: rule for rule in (
    Rule("nmosi.b", 1.24, "nBuLay enclosure of Activ in the isolated p-well"),
    Rule("nmosi.c", 0.39, "NWell space to Activ in the isolated p-well"),
    Rule("nmosi.d", 0.62, "NWell-nBuLay width of the ring around the isolated p-well"),
    Rule("NW.a", 0.62, "NWell width"),
    Rule("NW.b1", 1.80, "p-well width between NWell regions of different nets"),
    Rule("NW.c", 0.31, "NWell enclosure of P+Activ"),
    Rule("NBL.a", 1.00, "nBuLay width"),
    Rule("NBL.d", 2.20, "p-well width between nBuLay and NWell of different nets"),
    Rule("NBL.e", 1.00, "nBuLay space to unrelated N+Activ"),
    Rule("pSD.c", 0.18, "pSD enclosure of P+Activ in NWell"),
    Rule("pSD.d", 0.18, "pSD space to N+Activ in the p-well"),
    Rule("pSD.j", 0.30, "pSD space to an NFET gate"),
    Rule("M1.b", 0.18, "Metal1 space"),
    Rule("M1.c1", 0.05, "Metal1 end cap enclosure of Cont"),
    Rule("M2.b", 0.21, "Metal2 space"),
    Rule("M2.a", 0.20, "Metal2 width"),
    Rule("Gat.c", 0.18, "GatPoly end cap over Activ"),
    Rule("Cnt.a", 0.16, "Cont size"),
    Rule("Cnt.b", 0.18, "Cont space"),
    Rule("Cnt.c", 0.07, "Activ enclosure of Cont"),
    Rule("Cnt.d", 0.07, "GatPoly enclosure of Cont"),
    Rule("Cnt.f", 0.11, "Cont on Activ space to GatPoly"),
    Rule("Act.b", 0.21, "Activ space"),
    Rule("Gat.b", 0.18, "GatPoly space"),
    Rule("Gat.d", 0.07, "GatPoly space to Activ"),
    Rule("Cnt.e", 0.14, "Cont on GatPoly space to Activ"),
    Rule("M1.a", 0.16, "Metal1 width"),
    Rule("V1.a", 0.19, "Via1 size"),
    Rule("V1.b", 0.22, "Via1 space"),
    Rule("V1.c1", 0.05, "Metal1 and Metal2 end cap enclosure of Via1"),
    # Library rule from M1.b, V1.a, V1.c1 and M2.b: a Via1 with its end caps
    # fits between each VBP rail and the VDD rail, so a Metal2 jumper can join
    # the two halves of a cell across the VDD rail.
    Rule("jumper", 0.68, "VBP rail to VDD rail, room for a Via1 and its end caps"),
    # Magic's IHP GDS reader takes P+ Activ inside NWell over nBuLay narrower
    # than this as the emitter of a vertical PNP (pnpMPA), not a PMOS.
    Rule("magic.pnp", 2.28, "NWell over nBuLay width around a PMOS, Magic's GDS reader"),
    # Library limits, not kit rules: a device row holds the widest device of
    # its kind that the library draws, MN0 and MP0 of cells/icvara_inv_1.cdl
    # (tests/test_template.py compares them with every schematic).
    Rule("row.nmos", 0.74, "room for the widest NMOS the library draws"),
    Rule("row.pmos", 1.12, "room for the widest PMOS the library draws"),
    # Library limit, not a kit rule: the unit rppd segment of the Vbb ladder
    # crosses the VDD rail, and its end pads keep M1.e only up to this rail
    # width (tests/test_template.py checks it against ladder.fits).
    Rule("rail.vdd", 0.44, "widest VDD rail that the unit ladder segment's pads clear"),
)}

# sg13g2_stdcell cells: NWell past the cell edge, and N+ Activ nearest to it
KIT_NWELL_OVERHANG = 0.24
KIT_NPLUS_MARGIN = 0.31


# -----------------------------------------------------------------------------
#  Template
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Template:
    site: str = "icvara_dh"
    site_width: float = 0.48
    row_height: float = 3.78
    rail_width: float = 0.44
    nwell_band: tuple = (1.53, 6.03)
    nwell_overhang: float = 0.92
    psd_band: tuple = (1.60, 5.96)
    nbulay_overhang_x: float = 1.00
    nbulay_overhang_y: float = 0.84
    nmos_row: tuple = (0.40, 1.14)
    pmos_row: tuple = (2.40, 3.52)
    bias_rail_width: float = 0.20
    vbn_rails: tuple = (1.26, 6.30)
    vbp_rails: tuple = (2.78, 4.78)
    tap_pitch_sites: int = 28
    cap_site: str = "icvara_sh"
    ring_width: float = 1.00
    cap_nwell_overhang: float = 0.07
    cap_nbulay_overhang: float = 0.26

    @property
    def height(self):
        return round(2 * self.row_height, 6)

    @property
    def mid(self):
        return self.row_height

    def mirror(self, y):
        return round(self.height - y, 6)

    def rows(self, row):
        """Lower and upper copy of a device row, as (y1, y2) pairs."""
        low, high = row
        return [(low, high), (self.mirror(high), self.mirror(low))]

    def width(self, sites):
        return round(sites * self.site_width, 6)


TEMPLATE = Template()


# -----------------------------------------------------------------------------
#  Rule check
# -----------------------------------------------------------------------------

def snap(value):
    """value on the layout grid"""
    return round(round(value / GRID) * GRID, 6)


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def _at_least(problems, rule, value, what):
    limit = RULES[rule].value
    if value < limit - 1e-9:
        problems.append(f"{rule}: {what} is {value:.3f} um, the rule asks for {limit:.3f} um "
                        f"({RULES[rule].text})")


def check(template=TEMPLATE):
    """Return the list of rule violations of a template, empty when clean."""
    t = template
    problems = []

    for field in fields(t):
        value = getattr(t, field.name)
        values = value if isinstance(value, tuple) else (value,)
        for item in values:
            if isinstance(item, float) and not _on_grid(item):
                problems.append(f"grid: {field.name} = {item} is off the {GRID} um grid")

    nmos_low, nmos_high = t.nmos_row
    pmos_low, pmos_high = t.pmos_row
    nwell_low, nwell_high = t.nwell_band
    psd_low, psd_high = t.psd_band
    rail = t.rail_width / 2

    # shapes drawn centred on a coordinate, whose edges fall half a width away
    centred = (
        ("half a supply rail", t.rail_width / 2, "supply rails are centred on their y"),
        ("half a bias rail", t.bias_rail_width / 2, "bias rails are centred on their y"),
        ("half a site", t.site_width / 2, "a one-site cell's labels are centred on it"),
        ("half the ring", t.ring_width / 2, "the ring cells' VBP label is centred on the ring"),
        ("the VBN label centre", (nmos_high + nwell_low) / 2,
         "halfway between the NMOS row and the NWell band"),
        ("the VBP label centre", (t.mid + nwell_high) / 2,
         "halfway between the VDD rail and the NWell band's edge"),
    )
    for what, value, why in centred:
        if not _on_grid(value):
            problems.append(f"grid.half: {what} is {value:.4f} um, off the {GRID} um grid "
                            f"({why})")

    if t.rail_width > RULES["rail.vdd"].value + 1e-9:
        problems.append(f"rail.vdd: supply rail width is {t.rail_width:.3f} um, the unit "
                        f"ladder segment allows {RULES['rail.vdd'].value:.3f} um "
                        f"({RULES['rail.vdd'].text})")

    # rows in their halves, each with room for the widest device of its kind
    _at_least(problems, "row.nmos", round(nmos_high - nmos_low, 6), "NMOS row height")
    _at_least(problems, "row.pmos", round(pmos_high - pmos_low, 6), "PMOS row height")
    if not 0 < nmos_low < nmos_high < nwell_low:
        problems.append("rows: the NMOS row must lie between the VSS rail and the NWell band")
    if not nwell_low < pmos_low < pmos_high < t.mid - rail:
        problems.append("rows: the PMOS row must lie inside the NWell band, below the VDD rail")
    if abs(t.mirror(nwell_high) - nwell_low) > 1e-9:
        problems.append("symmetry: the NWell band is not symmetric about the VDD rail")
    if abs(t.mirror(psd_high) - psd_low) > 1e-9:
        problems.append("symmetry: the pSD band is not symmetric about the VDD rail")

    # isolated p-well
    _at_least(problems, "nmosi.c", round(nwell_low - nmos_high, 6), "NMOS Activ to NWell")
    _at_least(problems, "nmosi.b", round(t.nbulay_overhang_y + nmos_low, 6),
              "nBuLay enclosure of NMOS Activ across the cell's bottom edge")
    _at_least(problems, "NW.c", round(pmos_low - nwell_low, 6), "NWell enclosure of PMOS Activ")
    _at_least(problems, "NW.c", t.nwell_overhang, "NWell overhang past the cell side")
    _at_least(problems, "magic.pnp", round(t.site_width + 2 * t.nwell_overhang, 6),
              "NWell width of a one-site cell")
    if t.nbulay_overhang_x < t.nwell_overhang:
        problems.append("nBuLay: it must reach past the NWell overhang so that the drawn and "
                        "derived nBuLay leave no notch (NBL.b)")

    # island ring: endcap side, wellcap top and bottom
    ring = t.ring_width
    _at_least(problems, "nmosi.d", ring, "ring width")
    _at_least(problems, "NBL.a", ring, "ring width, the wellcap's nBuLay height")
    _at_least(problems, "nmosi.c", nmos_low, "NMOS Activ to the wellcap's ring across the row edge")
    _at_least(problems, "nmosi.c", t.site_width, "endcap width between the ring and the first Activ")
    if ring < max(t.nbulay_overhang_x, t.nbulay_overhang_y) - 1e-9:
        problems.append("ring: the cells' nBuLay must end inside the ring")
    _at_least(problems, "NW.a", round(t.site_width + 2 * t.cap_nwell_overhang, 6),
              "NWell width of a one-site wellcap")
    _at_least(problems, "NBL.a", round(t.site_width + 2 * t.cap_nbulay_overhang, 6),
              "nBuLay width of a one-site wellcap")

    # kit row abutting the wellcap row on its VDD edge
    outside = round(t.row_height - ring - KIT_NWELL_OVERHANG, 6)
    _at_least(problems, "NW.b1", outside, "wellcap ring to the NWell of a kit row beyond it")
    _at_least(problems, "NBL.d", outside, "wellcap nBuLay to the NWell of a kit row beyond it")
    _at_least(problems, "NBL.e", round(t.row_height - ring - KIT_NPLUS_MARGIN, 6),
              "wellcap nBuLay to N+ Activ of a kit row beyond it")

    # pSD band; pSD.d (0.18 um to N+ Activ) is not tested, as pSD.j measures
    # the same space from the NMOS row with its larger 0.30 um
    _at_least(problems, "pSD.c", round(pmos_low - psd_low, 6), "pSD enclosure of PMOS Activ")
    _at_least(problems, "pSD.j", round(psd_low - nmos_high, 6), "pSD space to an NMOS gate")
    if psd_low < nwell_low:
        problems.append("pSD: the band must lie inside the NWell band")

    # bias rails on Metal2
    half = t.bias_rail_width / 2
    _at_least(problems, "M2.a", t.bias_rail_width, "bias rail width")
    rails = sorted(t.vbn_rails + t.vbp_rails)
    for name, pair in (("VBN", t.vbn_rails), ("VBP", t.vbp_rails)):
        if abs(t.mirror(pair[1]) - pair[0]) > 1e-9:
            problems.append(f"symmetry: the {name} rails are not symmetric about the VDD rail")
    for lower, upper in zip(rails, rails[1:]):
        _at_least(problems, "M2.b", round(upper - lower - 2 * half, 6), "bias rail space")
    # jumper across the VDD rail: Metal1 to the rail below the via, Metal2 to
    # the VBP rail above it
    for y in t.vbp_rails:
        _at_least(problems, "jumper", round(abs(y - t.mid) - rail - half, 6),
                  f"VBP rail at {y:.3f} to the VDD rail")

    # a Via1 landing on a supply rail carries Metal2 of V1.a plus two end caps
    landing = RULES["V1.a"].value / 2 + RULES["V1.c1"].value
    for supply in (0.0, t.mid, t.height):
        for y in rails:
            _at_least(problems, "M2.b", round(abs(y - supply) - half - landing, 6),
                      f"bias rail at {y:.2f} to a Via1 landing on the supply rail at {supply:.2f}")

    return problems


def checked(template=TEMPLATE):
    problems = check(template)
    if problems:
        raise ValueError("template breaks kit rules:\n  " + "\n  ".join(problems))
    return template


__all__ = ["GRID", "KIT_NPLUS_MARGIN", "KIT_NWELL_OVERHANG", "RULES", "Rule", "TEMPLATE",
           "Template", "check", "checked", "replace", "snap"]
