# =============================================================================
#  __init__.py : layout recipes of the library, by cell name
# =============================================================================

from . import (corner, endcap, fill, inv, inv2, island, nand2, tap, vbbhead, vbbslice, vbbspan,
               wellcap)

RECIPES = {recipe.CELL: recipe
           for recipe in (inv, inv2, nand2, tap, endcap, fill, wellcap, corner, island,
                          vbbslice, vbbhead, vbbspan)}
