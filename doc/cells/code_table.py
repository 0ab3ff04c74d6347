#!/usr/bin/env python3
# =============================================================================
#  code_table.py : a cell's table-point delay and leakage by code
# =============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The project's own package comes first, ahead of any installed copy of icvara.
sys.path.insert(0, str(ROOT))

from icvara import liberty
from icvara.liberty import LOAD_PF, SLEW_NS, LibertyError

CODES   = range(8)
POINT   = (1, 1)
CORNERS = {"tt": "icvara_tt_1p20V_25C_b{code}.lib", "ss": "icvara_ss_1p08V_125C_b{code}.lib"}


def figures(path, cell):
    """Delay of every arc at the table point, in ps, and leakage by state, in pW."""
    where = path.relative_to(ROOT)
    if not path.is_file():
        raise LibertyError(f"{where} does not exist; run make lib")
    found = liberty.parse(path.read_text()).find("cell", cell)
    if not found:
        raise LibertyError(f"{where} holds no cell {cell}")
    delays = {}
    for pin in found[0].find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            for edge in ("cell_rise", "cell_fall"):
                tables = timing.find(edge)
                if not tables:
                    raise LibertyError(f"{where}: no {edge} from {related} to {pin.arguments[0]}")
                delays[related, pin.arguments[0], edge] = \
                    liberty.values(tables[0])[POINT[0]][POINT[1]] * 1e3
    if not delays:
        raise LibertyError(f"{where}: {cell} has no timing arc")
    leakage = {state.attributes.get("when"): float(state.attributes.get("value"))
               for state in found[0].find("leakage_power")}
    leakage["mean"] = float(found[0].attributes.get("cell_leakage_power"))
    return delays, leakage


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a cell's Liberty figures by code.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        data = {corner: [figures(ROOT / "lib" / pattern.format(code=code), args.cell)
                         for code in CODES] for corner, pattern in CORNERS.items()}
    except (LibertyError, ValueError, TypeError) as error:
        print(f"code_table: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell}: delay at {SLEW_NS[POINT[0]]} ns input slew and "
          f"{LOAD_PF[POINT[1]]} pF load, ps; speed-up is the code-0 mean over the code's, less one")
    arcs = sorted({key[:2] for key in data["tt"][0][0]})
    for related, output in arcs:
        print(f"\n{related} to {output}")
        print(f"{'code':>4}" + "".join(f"{corner + ' ' + name:>12}" for corner in CORNERS
                                       for name in ("rise", "fall", "mean", "speed-up")))
        for code in CODES:
            row = f"{code:>4}"
            for corner in CORNERS:
                delays = data[corner][code][0]
                rise = delays[related, output, "cell_rise"]
                fall = delays[related, output, "cell_fall"]
                first = data[corner][0][0]
                base = (first[related, output, "cell_rise"] + first[related, output, "cell_fall"]) / 2
                row += f"{rise:12.2f}{fall:12.2f}{(rise + fall) / 2:12.2f}" \
                       f"{100 * (base / ((rise + fall) / 2) - 1):11.2f}%"
            print(row)

    states = list(data["tt"][0][1])
    print("\nleakage, pW")
    print(f"{'code':>4}" + "".join(f"{corner + ' ' + state:>14}" for corner in CORNERS
                                   for state in states))
    for code in CODES:
        print(f"{code:>4}" + "".join(f"{data[corner][code][1][state]:14.2f}"
                                     for corner in CORNERS for state in states))
    return 0


if __name__ == "__main__":
    sys.exit(main())
