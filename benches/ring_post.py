#!/usr/bin/env python3
# =============================================================================
#  ring_post.py : ring speed-up, least step, bias error and settling
# =============================================================================

import bisect
import math
import sys
from pathlib import Path

from sweep import SweepError, main, rows

CODES     = range(8)
FILE      = "ring_codes.txt"
STEP_FILE = "ring_step.txt"
SEGMENTS  = 33
STEP      = (3, 4)
COLUMNS   = ("time", "code4", "code5", "VBP", "VBN", "OUT")


# -----------------------------------------------------------------------------
#  Codes
# -----------------------------------------------------------------------------

def parsed(word, path, line, what):
    try:
        value = float(word)
    except ValueError:
        raise SweepError(f"{path}:{line}: {what} has '{word}', not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}:{line}: {what} has {value}, not a number")
    return value


def read(path):
    """VDD, and the frequency in GHz and mean VBP and VBN in V of each code,
    as the ring deck wrote them."""
    supply, found = None, {}
    for number, words in rows(path, "the ring deck wrote no codes"):
        line = " ".join(words)
        if words[0] == "vdd":
            if len(words) != 2:
                raise SweepError(f"{path}:{number}: '{line}' is not the supply")
            if supply is not None:
                raise SweepError(f"{path}:{number}: the supply is given twice")
            supply = parsed(words[1], path, number, "the supply")
            if supply <= 0:
                raise SweepError(f"{path}:{number}: the supply is {supply} V")
            continue
        if not words[0].isdigit():
            raise SweepError(f"{path}:{number}: '{line}' is not a code, a frequency and "
                             f"two bias voltages")
        code = int(words[0])
        if len(words) == 1:
            raise SweepError(f"{path}:{number}: code {code} has no figures; its measure failed")
        if words[1:] == ["past_dwell"]:
            raise SweepError(f"{path}:{number}: the five periods of code {code} run past "
                             f"its dwell")
        if len(words) != 4:
            raise SweepError(f"{path}:{number}: '{line}' is not a code, a frequency and "
                             f"two bias voltages")
        if code not in CODES:
            raise SweepError(f"{path}:{number}: code {code} is outside 0 to {CODES[-1]}")
        if code in found:
            raise SweepError(f"{path}:{number}: code {code} is given twice")
        frequency, bias_p, bias_n = (parsed(word, path, number, f"code {code}")
                                     for word in words[1:])
        if frequency <= 0:
            raise SweepError(f"{path}:{number}: code {code} has {frequency}, not a frequency")
        found[code] = (frequency, bias_p, bias_n)
    if supply is None:
        raise SweepError(f"{path}: no supply line 'vdd VOLTS'")
    if missing := [code for code in CODES if code not in found]:
        raise SweepError(f"{path}: no figures for code {' '.join(map(str, missing))}")
    return supply, found


def ideal(supply, code):
    """Ladder tap voltages of a code, VBP and VBN."""
    return supply * (1 - code / SEGMENTS), supply * code / SEGMENTS


def figures(supply, found):
    """Speed-up from code 0 to 7 and the least rise between codes, in percent,
    and the worst distance of either bias from its ladder tap, in mV."""
    frequency = {code: row[0] for code, row in found.items()}
    speedup = 100 * (frequency[CODES[-1]] / frequency[0] - 1)
    least_step = min(100 * (frequency[code + 1] / frequency[code] - 1) for code in CODES[:-1])
    error = max(abs(measured - target)
                for code, (_, *bias) in found.items()
                for measured, target in zip(bias, ideal(supply, code)))
    return speedup, least_step, 1000 * error


# -----------------------------------------------------------------------------
#  Settling of one code step
# -----------------------------------------------------------------------------

def waveforms(path):
    """Columns of the step file, in time order."""
    columns = [[] for _ in COLUMNS]
    for number, words in rows(path, "the ring deck wrote no bias waveforms"):
        if len(words) != len(COLUMNS):
            raise SweepError(f"{path}:{number}: {len(words)} values, not the "
                             f"{len(COLUMNS)} of {' '.join(COLUMNS)}")
        values = [parsed(word, path, number, "the line") for word in words]
        if columns[0] and values[0] < columns[0][-1]:
            raise SweepError(f"{path}:{number}: time {values[0]} runs back")
        for column, value in zip(columns, values):
            column.append(value)
    return dict(zip(COLUMNS, columns))


def rising(time, values, level, after=-math.inf):
    """Times at which values rise through level, after a time."""
    found = []
    for index in range(1, len(time)):
        low, high = values[index - 1], values[index]
        if low < level <= high and time[index] > after:
            share = (level - low) / (high - low)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def centred_means(time, values, period, start, end):
    """(time, mean over one period centred there) at each sample from start to end."""
    integral = [0.0]
    for index in range(1, len(time)):
        width = time[index] - time[index - 1]
        integral.append(integral[-1] + width * (values[index] + values[index - 1]) / 2)

    def area(at):
        index = max(1, min(len(time) - 1, bisect.bisect_left(time, at)))
        left, right = time[index - 1], time[index]
        share = (at - left) / (right - left) if right > left else 0.0
        value = values[index - 1] + share * (values[index] - values[index - 1])
        return integral[index - 1] + (at - left) * (values[index - 1] + value) / 2

    return [(at, (area(at + period / 2) - area(at - period / 2)) / period)
            for at in time if start <= at <= end]


def settling(path, supply, found):
    """Time from the step of CODE[4] until the one-period mean of VBP and of
    VBN stays within a quarter step of the mean that code 4 settles to, in ns."""
    wave = waveforms(path)
    time = wave["time"]
    half = supply / 2
    steps = rising(time, wave["code4"], half)
    if not steps:
        raise SweepError(f"{path}: CODE[4] never rises, so there is no step from code "
                         f"{STEP[0]} to {STEP[1]}")
    step = steps[0]
    ends = rising(time, wave["code5"], half, step)
    end = ends[0] if ends else time[-1]

    frequency, *final = found[STEP[1]]
    period = 1e-9 / frequency
    if step - period / 2 < time[0] or end - period / 2 <= step:
        raise SweepError(f"{path}: the waveforms hold less than a ring period on either "
                         f"side of the step at {step * 1e9:.3f} ns")
    if len(rising(time, wave["OUT"], half, step)) < 2:
        raise SweepError(f"{path}: OUT does not oscillate after the step")

    quarter = supply / SEGMENTS / 4
    worst = 0.0
    for net, target in zip(("VBP", "VBN"), final):
        means = centred_means(time, wave[net], period, step, end - period / 2)
        outside = [at for at, mean in means if abs(mean - target) > quarter]
        if not outside:
            raise SweepError(f"{path}: {net} never lies a quarter step from its final mean "
                             f"after the step; the code did not reach the generator")
        if outside[-1] >= means[-1][0]:
            raise SweepError(f"{path}: {net} is not within a quarter step of {target:.4f} V "
                             f"by {means[-1][0] * 1e9:.3f} ns")
        worst = max(worst, outside[-1] - step)
    return 1e9 * worst


def sweep(path):
    supply, found = read(path)
    speedup, least_step, bias_error = figures(supply, found)
    settle = settling(Path(path).parent / STEP_FILE, supply, found)
    return [("speedup_pct", speedup), ("least_step_pct", least_step),
            ("bias_error_mv", bias_error), ("settle_ns", settle)]


if __name__ == "__main__":
    sys.exit(main(sys.argv, FILE, "codes", sweep))
