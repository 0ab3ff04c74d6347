# =============================================================================
#  tap.py : icvara_tap_1, ties the NWell to VBP and the p-well to VBN
# =============================================================================

from ..magic import LayoutError
from ..template import RULES, TEMPLATE
from .frame import frame

CELL = "icvara_tap_1"
TITLE = "bias tap, ntap1 to VBP and p-tap to VBN"
PORTS = ["VDD", "VSS", "VBP", "VBN"]
SITES = 2
TIE = (0.30, 0.42)
PSD_ENCLOSURE = 0.15
PSD_SIDE = 0.155         # half of pSD.b (0.31)


def _tie(script, t, active, contact, x, y, rail):
    """One tie of TIE size at (x, y), strapped on Metal1 to a bias rail."""
    cont = RULES["Cnt.a"].value
    via = RULES["V1.a"].value + 0.01
    cap = RULES["V1.c1"].value
    x1, x2 = x - TIE[0] / 2, x + TIE[0] / 2
    y1, y2 = y - TIE[1] / 2, y + TIE[1] / 2
    script.rect(active, x1, y1, x2, y2)
    script.rect(contact, x - cont / 2, y - cont / 2, x + cont / 2, y + cont / 2)

    strap = via / 2 + cap
    low = min(y - cont / 2 - cap, rail - strap)
    high = max(y + cont / 2 + cap, rail + strap)
    script.rect("m1", x - strap, low, x + strap, high)
    script.rect("via1", x - via / 2, rail - via / 2, x + via / 2, rail + via / 2)
    return x1, y1, x2, y2


def ties(script, template, left, right):
    """The four ties of a tap between left and right: an ntap1 in each NWell
    half on the VBP rails and a p-tap in each p-well half on the VBN rails."""
    t = template
    x = (left + right) / 2

    # ntap1 in each NWell half, on the PMOS row
    script.group("ntap1 to the VBP rails")
    ntap_y = t.pmos_row[0] + TIE[1] / 2
    for y, rail in zip((ntap_y, t.mirror(ntap_y)), t.vbp_rails):
        _tie(script, t, "ntap", "ntapc", x, y, rail)

    # p-tap in each p-well half, on the NMOS row
    script.group("p-taps to the VBN rails")
    ptap_y = t.nmos_row[0] + TIE[1] / 2
    for y, rail in zip((ptap_y, t.mirror(ptap_y)), t.vbn_rails):
        x1, y1, x2, y2 = _tie(script, t, "ptap", "ptapc", x, y, rail)
        # pSD stops half of pSD.b inside each side, so that two taps leave a
        # legal gap and the N+ Activ of icvara_nand2_1, 0.16 um from its side,
        # keeps pSD.d (0.18 um)
        script.hint("PSD", left + PSD_SIDE, y1 - PSD_ENCLOSURE, right - PSD_SIDE,
                    y2 + PSD_ENCLOSURE)


def draw(schematic, template=TEMPLATE):
    t = template
    if schematic.devices:
        raise LayoutError(f"{CELL}: the tap's schematic holds no device")
    script = frame(CELL, __name__, TITLE, SITES, t, psd_band=False, lef_class="CORE WELLTAP")
    ties(script, t, 0, t.width(SITES))
    return script
