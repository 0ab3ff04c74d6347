# =============================================================================
#  endcap.py : icvara_endcap_1, row end that carries nBuLay past the taps
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import frame

CELL = "icvara_endcap_1"
TITLE = "row end, wells and nBuLay past the last tap"
PORTS = ["VDD", "VSS", "VBP", "VBN"]
SITES = 1


def draw(schematic, template=TEMPLATE):
    if schematic.devices:
        raise LayoutError(f"{CELL}: the endcap's schematic holds no device")
    return frame(CELL, __name__, TITLE, SITES, template, psd_band=False,
                 lef_class="ENDCAP PRE")
