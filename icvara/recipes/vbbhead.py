# =============================================================================
#  vbbhead.py : icvara_vbbhead_1, code-0 slice of the Vbb generator
# =============================================================================

from ..template import TEMPLATE
from .vbbslice import SITES, draw_slice

CELL = "icvara_vbbhead_1"
TITLE = "Vbb generator code-0 slice, ladder ends on the rails"
PORTS = ["SEL", "PB", "NT", "VDD", "VSS", "VBP", "VBN"]


def draw(schematic, template=TEMPLATE):
    return draw_slice(CELL, __name__, TITLE, SITES, schematic, template, tied=True)
