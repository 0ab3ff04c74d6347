#!/usr/bin/env python3
# =============================================================================
#  junction_post.py : well junction current per drawn width
# =============================================================================

import sys
from pathlib import Path

from sweep import SweepError, finite, main, rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from icvara import cdl  # noqa: E402

CELL = "icvara_inv_1"
CODES = range(8)
STATES = (0, 1)
FILE = "junction_currents.txt"


def drawn_width(path, cell=CELL):
    """Summed drawn width of every MOSFET of the cell's schematic, in um."""
    try:
        subckt = cdl.read(path, cell)
    except (OSError, cdl.CdlError) as error:
        raise SweepError(f"{path}: {error}") from None
    widths = [device.um("w") * device.params.get("m", 1) for device in subckt.devices
              if device.model in cdl.MOS_MODELS]
    if not widths:
        raise SweepError(f"{path}: {cell} holds no MOSFET")
    return sum(widths)


def read(path):
    """N-well and p-well current in nA for each code and input state."""
    found = {}
    for number, words in rows(path, "the junction deck wrote no currents"):
        if len(words) < 2 or not all(word.isdigit() for word in words[:2]):
            raise SweepError(f"{path}:{number}: '{' '.join(words)}' is not a code, a state "
                             f"and two currents")
        code, state = int(words[0]), int(words[1])
        if len(words) != 4:
            raise SweepError(f"{path}:{number}: code {code} state {state} has "
                             f"{len(words) - 2} of two currents; a measure failed")
        currents = finite(words[2:], f"{path}:{number}: code {code} state {state}", "current")
        if code not in CODES or state not in STATES:
            raise SweepError(f"{path}:{number}: code {code} state {state} is outside codes "
                             f"0 to {CODES[-1]} and states 0 and 1")
        if (code, state) in found:
            raise SweepError(f"{path}:{number}: code {code} state {state} is given twice")
        found[code, state] = tuple(currents)
    missing = [f"{code}/{state}" for code in CODES for state in STATES
               if (code, state) not in found]
    if missing:
        raise SweepError(f"{path}: no currents for code/state {' '.join(missing)}")
    return found


def figures(currents, width):
    """Junction current per um at each code, the worse input state's.

    A well's current counts by its size whichever way it flows, because a
    reverse-biased drain junction and a forward-biased source junction both
    load the bias generator.
    """
    per_code = {}
    for code in CODES:
        per_code[code] = max(sum(abs(current) for current in currents[code, state])
                             for state in STATES) / width
    return per_code


def sweep(path):
    width = drawn_width(ROOT / "cells" / f"{CELL}.cdl")
    per_code = figures(read(path), width)
    return [*((f"na_per_um_b{code}", value) for code, value in per_code.items()),
            ("width_um", width), ("na_per_um", per_code[CODES[-1]])]


if __name__ == "__main__":
    sys.exit(main(sys.argv, FILE, "current", sweep))
