#!/usr/bin/env python3
# =============================================================================
#  ring_post.py : ring speed-up and least step from the bias sweep
# =============================================================================

import math
import sys

from sweep import SweepError, main, rows

CODES = range(8)
FILE = "ring_frequencies.txt"


def read(path):
    """Frequency in GHz for each bias code, as the ring deck wrote them."""
    found = {}
    for number, words in rows(path, "the ring deck wrote no frequencies"):
        line = " ".join(words)
        if len(words) == 1 and words[0].isdigit():
            raise SweepError(f"{path}:{number}: code {words[0]} has no frequency; its measure failed")
        if len(words) != 2 or not words[0].isdigit():
            raise SweepError(f"{path}:{number}: '{line}' is not a code and a frequency")
        code = int(words[0])
        try:
            frequency = float(words[1])
        except ValueError:
            raise SweepError(f"{path}:{number}: code {code} has '{words[1]}', not a frequency") from None
        if code not in CODES:
            raise SweepError(f"{path}:{number}: code {code} is outside 0 to {CODES[-1]}")
        if code in found:
            raise SweepError(f"{path}:{number}: code {code} is given twice")
        if not math.isfinite(frequency) or frequency <= 0:
            raise SweepError(f"{path}:{number}: code {code} has {frequency}, not a frequency")
        found[code] = frequency
    if missing := [code for code in CODES if code not in found]:
        raise SweepError(f"{path}: no frequency for code {' '.join(map(str, missing))}")
    return found


def figures(frequency):
    """Speed-up from code 0 to 7 and the least rise between codes, in percent."""
    speedup = 100 * (frequency[CODES[-1]] / frequency[0] - 1)
    least_step = min(100 * (frequency[code + 1] / frequency[code] - 1) for code in CODES[:-1])
    return speedup, least_step


def sweep(path):
    speedup, least_step = figures(read(path))
    return [("speedup_pct", speedup), ("least_step_pct", least_step)]


if __name__ == "__main__":
    sys.exit(main(sys.argv, FILE, "frequency", sweep))
