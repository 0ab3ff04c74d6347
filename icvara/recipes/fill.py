# =============================================================================
#  fill.py : icvara_fill_1, island fill that keeps wells and rails whole
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import frame

CELL = "icvara_fill_1"
TITLE = "island fill, wells and rails only"
PORTS = ["VDD", "VSS", "VBP", "VBN"]
SITES = 1


def draw(schematic, template=TEMPLATE):
    if schematic.devices:
        raise LayoutError(f"{CELL}: the fill's schematic holds no device")
    return frame(CELL, __name__, TITLE, SITES, template, lef_class="CORE SPACER")
