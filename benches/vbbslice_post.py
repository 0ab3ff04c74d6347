#!/usr/bin/env python3
# =============================================================================
#  vbbslice_post.py : Vbb ladder tap error, pass resistance, off current
# =============================================================================

import sys
from collections import namedtuple

from sweep import SweepError, finite, main, rows

CODES = range(8)
LOADS = (1, 3)                      # uA drawn from each bias net, as the deck steps them
STEPS = 33
FILE = "vbbslice_taps.txt"

Point = namedtuple("Point", "vdd vbp vbn ptap ntap pdrop_mv ndrop_mv ppass_ua npass_ua off_na "
                           "supply_ua")


def read(path):
    """Supply, bias nets, taps, drops and currents for each code and load."""
    found = {}
    size = len(Point._fields)
    for number, words in rows(path, "the vbbslice deck wrote no taps"):
        where = f"{path}:{number}"
        if len(words) < 2 or len(words) > size + 2 or \
                not all(word.isdigit() for word in words[:2]):
            raise SweepError(f"{where}: '{' '.join(words)}' is not a code, a load and "
                             f"{size} values")
        code, load = int(words[0]), int(words[1])
        if len(words) < size + 2:
            raise SweepError(f"{where}: code {code} load {load} has {len(words) - 2} of "
                             f"{size} values; a measure failed")
        values = finite(words[2:], f"{where}: code {code} load {load}", "number")
        if code not in CODES or load not in LOADS:
            raise SweepError(f"{where}: code {code} load {load} is outside codes 0 to "
                             f"{CODES[-1]} and loads {' and '.join(map(str, LOADS))} uA")
        if (code, load) in found:
            raise SweepError(f"{where}: code {code} load {load} is given twice")
        point = Point(*values)
        if point.vdd <= 0:
            raise SweepError(f"{where}: code {code} load {load} has a supply of {point.vdd} V")
        found[code, load] = point
    missing = [f"{code}/{load}" for code in CODES for load in LOADS if (code, load) not in found]
    if missing:
        raise SweepError(f"{path}: no values for code/load {' '.join(missing)}")
    return found


def tap_errors(points, load=LOADS[0]):
    """VBP and VBN less their ideal ladder levels at each code, in mV."""
    errors = {}
    for code in CODES:
        point = points[code, load]
        errors[code] = (1e3 * (point.vbp - point.vdd * (1 - code / STEPS)),
                        1e3 * (point.vbn - point.vdd * code / STEPS))
    return errors


def resistances(points, source="taps"):
    """PMOS and NMOS on-resistance at each code, in ohm.

    Each is the change of the tap-to-bias drop over the change of the selected
    device's own current between the two loads, so that the junction and
    channel leakage on the same pin cancels.
    """
    low, high = LOADS
    found = {}
    for code in CODES:
        first, second = points[code, low], points[code, high]
        pair = []
        for device, drop, current in (("PMOS", "pdrop_mv", "ppass_ua"),
                                      ("NMOS", "ndrop_mv", "npass_ua")):
            step = getattr(second, current) - getattr(first, current)
            if step <= 0:
                raise SweepError(f"{source}: code {code} {device} pass current moved by "
                                 f"{step:g} uA from {low} to {high} uA of load, not up")
            value = 1e3 * (getattr(second, drop) - getattr(first, drop)) / step
            if value <= 0:
                raise SweepError(f"{source}: code {code} {device} has {value:g} ohm, "
                                 f"not a resistance")
            pair.append(value)
        found[code] = tuple(pair)
    return found


def sweep(path):
    points = read(path)
    errors = tap_errors(points)
    ron = resistances(points, path)
    detail = []
    for code in CODES:
        point = points[code, LOADS[0]]
        detail += [(f"vbp_b{code}_mv", 1e3 * point.vbp), (f"vbn_b{code}_mv", 1e3 * point.vbn),
                   (f"ron_pmos_b{code}_ohm", ron[code][0]),
                   (f"ron_nmos_b{code}_ohm", ron[code][1])]
    worst_error = max(abs(error) for pair in errors.values() for error in pair)
    worst_ron = max(value for pair in ron.values() for value in pair)
    supply = max(points[code, LOADS[0]].supply_ua for code in CODES)
    if supply <= 0:
        raise SweepError(f"{path}: the supply delivers {supply:g} uA, not a ladder current")
    return [*detail, ("off_junction_na", points[CODES[-1], LOADS[0]].off_na),
            ("supply_ua", supply),
            ("tap_error_mv", worst_error), ("ron_ohm", worst_ron)]


if __name__ == "__main__":
    sys.exit(main(sys.argv, FILE, "tap", sweep))
