# =============================================================================
#  sweep.py : shared command line of the bench post scripts
# =============================================================================

import math
import os
import sys
from pathlib import Path


class SweepError(ValueError):
    pass


def finite(words, where, noun):
    """Words as finite numbers; where names the line and its keys, noun what
    each word should be."""
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise SweepError(f"{where} has '{word}', not a {noun}") from None
        if not math.isfinite(value):
            raise SweepError(f"{where} has {value}")
        values.append(value)
    return values


def rows(path, wrote):
    """Numbered word lists of a file that a deck wrote, blank lines left out."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist; {wrote}")
    return [(number, line.split()) for number, line in
            enumerate(path.read_text().splitlines(), 1) if line.split()]


def main(argv, name, what, figures):
    """Print the figures that figures(path) returns for the file of argv or
    of $SIGNOFF_DIR, as 'name = value' lines; 1 on a bad file, 2 on none."""
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        print(f"error: give the {what} file, or run under signoff with SIGNOFF_DIR set",
              file=sys.stderr)
        return 2
    try:
        found = figures(path)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in found:
        print(f"{key} = {value:.6g}")
    return 0
