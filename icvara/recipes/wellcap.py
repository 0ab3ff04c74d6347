# =============================================================================
#  wellcap.py : icvara_wellcap_1, island ring at the top and bottom rows
# =============================================================================

from ..magic import LayoutError
from ..template import TEMPLATE
from .frame import cap_frame

CELL = "icvara_wellcap_1"
TITLE = "island ring, NWell over nBuLay along the row"
PORTS = ["VDD", "VSS", "VBP"]
SITES = 1


def draw(schematic, template=TEMPLATE):
    if schematic.devices:
        raise LayoutError(f"{CELL}: the wellcap's schematic holds no device")
    return cap_frame(CELL, __name__, TITLE, SITES, template)
