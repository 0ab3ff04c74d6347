#!/usr/bin/env python3
# =============================================================================
#  bias_post.py : FO4 speed-up and least step from the bias sweep
# =============================================================================

import math
import sys

from sweep import SweepError, main, rows

CODES = range(8)
FILE = "bias_delays.txt"


def read(path):
    """Rise and fall delay in ps for each bias code, as the bias deck wrote them."""
    found = {}
    for number, words in rows(path, "the bias deck wrote no delays"):
        line = " ".join(words)
        if not words[0].isdigit():
            raise SweepError(f"{path}:{number}: '{line}' is not a code and two delays")
        code = int(words[0])
        if len(words) < 3:
            raise SweepError(f"{path}:{number}: code {code} has {len(words) - 1} of two delays; "
                             f"a measure failed")
        if len(words) > 3:
            raise SweepError(f"{path}:{number}: '{line}' is not a code and two delays")
        delays = []
        for word in words[1:]:
            try:
                delay = float(word)
            except ValueError:
                raise SweepError(f"{path}:{number}: code {code} has '{word}', not a delay") from None
            if not math.isfinite(delay) or delay <= 0:
                raise SweepError(f"{path}:{number}: code {code} has {delay}, not a delay")
            delays.append(delay)
        if code not in CODES:
            raise SweepError(f"{path}:{number}: code {code} is outside 0 to {CODES[-1]}")
        if code in found:
            raise SweepError(f"{path}:{number}: code {code} is given twice")
        found[code] = tuple(delays)
    if missing := [code for code in CODES if code not in found]:
        raise SweepError(f"{path}: no delays for code {' '.join(map(str, missing))}")
    return found


def figures(delays):
    """Speed-up from code 0 to 7 and the least reduction between codes, in percent.

    Each code's delay is the mean of rise and fall.  The speed-up is the code-0
    delay over the code-7 delay, less one, and a step is the share by which the
    delay falls from one code to the next, negative where it grows.
    """
    mean = {code: sum(pair) / 2 for code, pair in delays.items()}
    speedup = 100 * (mean[0] / mean[CODES[-1]] - 1)
    least_step = min(100 * (1 - mean[code + 1] / mean[code]) for code in CODES[:-1])
    return speedup, least_step


def sweep(path):
    speedup, least_step = figures(read(path))
    return [("speedup_pct", speedup), ("least_step_pct", least_step)]


if __name__ == "__main__":
    sys.exit(main(sys.argv, FILE, "delay", sweep))
