# =============================================================================
#  build.py : writes each cell's Magic script from its recipe
# =============================================================================

import argparse
import sys
from pathlib import Path

from . import cdl, template
from .magic import LayoutError
from .recipes import RECIPES

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}


def script(cell, cells_dir="cells", tmpl=template.TEMPLATE):
    """Draw one cell from its recipe and schematic; return the Tcl text."""
    if cell not in RECIPES:
        raise LayoutError(f"no recipe for {cell}; known: {' '.join(sorted(RECIPES))}")
    recipe = RECIPES[cell]
    template.checked(tmpl)
    schematic = cdl.read(Path(cells_dir) / f"{cell}.cdl", cell)
    if schematic.ports != recipe.PORTS:
        raise LayoutError(f"{cell}: schematic ports {' '.join(schematic.ports)} differ from "
                          f"the recipe's {' '.join(recipe.PORTS)}")
    drawn = recipe.draw(schematic, tmpl)
    if sorted(drawn.ports) != sorted(recipe.PORTS):
        raise LayoutError(f"{cell}: drawn pins {' '.join(sorted(drawn.ports))} differ from "
                          f"the ports {' '.join(recipe.PORTS)}")
    for name, (direction, _) in drawn.ports.items():
        if schematic.pininfo[name] != DIRECTIONS[direction]:
            raise LayoutError(f"{cell}: pin {name} is {direction} in the layout and "
                              f"{schematic.pininfo[name]} in the PININFO")
    return drawn.render()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.build",
                                     description="Write the Magic scripts of icvara cells.")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every recipe)")
    parser.add_argument("--out", default="build/magic", help="folder for the .tcl files")
    parser.add_argument("--schematics", default="cells", help="folder of the CDL schematics")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells or sorted(RECIPES):
            (out / f"{cell}.tcl").write_text(script(cell, args.schematics))
    except (LayoutError, cdl.CdlError, ValueError) as error:
        print(f"icvara.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
