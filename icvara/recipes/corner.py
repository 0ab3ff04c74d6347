# =============================================================================
#  corner.py : icvara_corner_1, island ring corner
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import cap_frame

CELL = "icvara_corner_1"
TITLE = "island ring corner, left of the wellcap row"
PORTS = ["VDD", "VSS", "VBP"]
SITES = 1


def draw(schematic, template=TEMPLATE):
    if schematic.devices:
        raise LayoutError(f"{CELL}: the corner's schematic holds no device")
    return cap_frame(CELL, __name__, TITLE, SITES, template, lef_class="ENDCAP TOPLEFT",
                     outer_side=True)
