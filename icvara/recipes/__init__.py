# =============================================================================
#  __init__.py : layout recipes of the library, by cell name
# =============================================================================

from . import endcap, inv, tap

RECIPES = {recipe.CELL: recipe for recipe in (inv, tap, endcap)}
