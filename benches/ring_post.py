#!/usr/bin/env python3
# =============================================================================
#  ring_post.py : ring speed-up and least step from the bias sweep
# =============================================================================

import math
import os
import sys
from pathlib import Path

CODES = range(8)
FILE = "ring_frequencies.txt"


class SweepError(ValueError):
    pass


def read(path):
    """Frequency in GHz for each bias code, as the ring deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist; the ring deck wrote no frequencies")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and words[0].isdigit():
            raise SweepError(f"{path}:{number}: code {words[0]} has no frequency; its measure failed")
        if len(words) != 2 or not words[0].isdigit():
            raise SweepError(f"{path}:{number}: '{line.strip()}' is not a code and a frequency")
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


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE
    else:
        print("error: give the frequency file, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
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
