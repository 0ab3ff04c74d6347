# =============================================================================
#  __init__.py : layout recipes of the library, by cell name
# =============================================================================

from . import corner, endcap, fill, inv, island, tap, wellcap

RECIPES = {recipe.CELL: recipe for recipe in (inv, tap, endcap, fill, wellcap, corner, island)}
