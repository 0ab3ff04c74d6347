# =============================================================================
#  slot.py : cuts nBuLay from under a cell's rppd bodies
# =============================================================================
"""The kit's KLayout LVS deck takes no poly resistor whose body (PolyRes)
lies over drawn nBuLay.  The recipes draw nBuLay over the whole cell, and
Magic writes it over every NWell that holds an ntap besides, so a slot could
not stay open in a Magic script of a cell with its own ties.  This step cuts
the slots in the GDS that Magic wrote, in the top cell, and refuses a body
that a subcell's nBuLay still covers."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

NBULAY  = (32, 0)
POLYRES = (128, 0)

# Bodies side by side share one slot, because the NWell over nBuLay left
# between two slots would be narrower than the isolation ring may be (nmosi.d,
# 0.62 um); the resistor spacing is 0.48 um.
JOIN_UM = 0.5


class SlotError(RuntimeError):
    pass


def cut(path, cell_name):
    """Cut the top cell's nBuLay under every row of PolyRes bodies; the area
    cut, in um2."""
    path = Path(path)
    if not path.is_file():
        raise SlotError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SlotError(f"{path}: unreadable GDS ({error})") from error
    if not layout.has_cell(cell_name):
        raise SlotError(f"{path}: no cell {cell_name}")
    top = layout.cell(cell_name)
    nbulay, polyres = layout.layer(*NBULAY), layout.layer(*POLYRES)

    bodies = db.Region(top.begin_shapes_rec(polyres))
    if bodies.is_empty():
        return 0.0
    join = round(JOIN_UM / layout.dbu)
    slots = db.Region()
    for row in bodies.sized(join, 0, 2).each_merged():
        slots.insert(row.bbox().enlarged(-join, 0))
    own = db.Region(top.shapes(nbulay))
    covered = own & slots
    top.shapes(nbulay).clear()
    top.shapes(nbulay).insert(own - slots)

    inner = db.Region(top.begin_shapes_rec(nbulay)) & bodies
    if not inner.is_empty():
        box = inner.bbox()
        raise SlotError(f"{path}: a subcell's nBuLay covers an rppd body at "
                        f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})")
    layout.write(str(path))
    return covered.area() * layout.dbu ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.slot",
                                     description="Cut nBuLay from under a cell's rppd bodies.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        area = cut(args.gds, args.cell)
    except SlotError as error:
        print(f"icvara.slot: {error}", file=sys.stderr)
        return 1
    if area:
        print(f"{args.cell}: {area:.4f} um2 of nBuLay cut from under its rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
