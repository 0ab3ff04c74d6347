#!/usr/bin/env python3
# =============================================================================
#  bias_post.py : FO4 speed-up and least step from the bias sweep
# =============================================================================

import math
import os
import sys
from pathlib import Path

CODES = range(8)
FILE = "bias_delays.txt"


class SweepError(ValueError):
    pass


def read(path):
    """Rise and fall delay in ps for each bias code, as the bias deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist; the bias deck wrote no delays")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not words[0].isdigit():
            raise SweepError(f"{path}:{number}: '{line.strip()}' is not a code and two delays")
        code = int(words[0])
        if len(words) < 3:
            raise SweepError(f"{path}:{number}: code {code} has {len(words) - 1} of two delays; "
                             f"a measure failed")
        if len(words) > 3:
            raise SweepError(f"{path}:{number}: '{line.strip()}' is not a code and two delays")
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


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE
    else:
        print("error: give the delay file, or run under signoff with SIGNOFF_DIR set",
              file=sys.stderr)
        return 2
    try:
        speedup, least_step = figures(read(path))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"speedup_pct = {speedup:.6g}")
    print(f"least_step_pct = {least_step:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
