# =============================================================================
#  endcap.py : icvara_endcap_1, row end that carries nBuLay past the taps
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import frame

CELL = "icvara_endcap_1"
TITLE = "row end, island ring on its outer side"
PORTS = ["VDD", "VSS", "VBP", "VBN"]
SITES = 1


def draw(schematic, template=TEMPLATE):
    if schematic.devices:
        raise LayoutError(f"{CELL}: the endcap's schematic holds no device")
    t = template
    script = frame(CELL, __name__, TITLE, SITES, t, psd_band=False, lef_class="ENDCAP PRE")

    # ring on the outer side over the full height, flush with the nBuLay
    script.group("ring")
    script.rect("dnwell", -t.ring_width, 0, 0, t.height)
    script.rect("nwell", -t.ring_width, 0, 0, t.height)
    return script
