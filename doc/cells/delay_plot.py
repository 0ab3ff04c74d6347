#!/usr/bin/env python3
# =============================================================================
#  delay_plot.py : icvara_inv_1 delay and leakage against bias code
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The project's own package comes first, ahead of any installed copy of icvara.
sys.path.insert(0, str(ROOT))

from icvara import liberty
from icvara.liberty import LibertyError

CELL    = "icvara_inv_1"
CODES   = range(8)
POINT   = (1, 1)
SLEW_NS = 0.0966
LOAD_PF = 0.0234
CORNERS = {"tt": ("icvara_tt_1p20V_25C_b{code}.lib", "tt, 1.20 V, 25 C", "#1f5fa8"),
           "ss": ("icvara_ss_1p08V_125C_b{code}.lib", "ss, 1.08 V, 125 C", "#c0392b")}
SVG     = ROOT / "doc" / "cells" / "icvara_inv_1_delay.svg"

# plot geometry, px
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 40, 55
PAD = 20
Y_STEP = 10


# -----------------------------------------------------------------------------
#  Liberty figures
# -----------------------------------------------------------------------------

def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: '{text}' is not a number")


def index(table, name, where):
    rows = table.attributes.get(name)
    if not rows:
        raise LibertyError(f"{where}: table {table.kind} has no {name}")
    return [number(item, where) for item in rows[0][0].split(",")]


def figures(path):
    """Delay at the table point, leakage and pin capacitance of the cell."""
    where = path.relative_to(ROOT)
    if not path.is_file():
        raise LibertyError(f"{where} does not exist; run make lib")
    top = liberty.parse(path.read_text())
    if top.attributes.get("time_unit") != "1ns" or \
            top.attributes.get("leakage_power_unit") != "1pW":
        raise LibertyError(f"{where}: time unit is not 1ns or leakage unit is not 1pW")
    cells = top.find("cell", CELL)
    if not cells:
        raise LibertyError(f"{where} holds no cell {CELL}")
    cell = cells[0]
    outputs, inputs = cell.find("pin", "Y"), cell.find("pin", "A")
    if not outputs or not inputs:
        raise LibertyError(f"{where}: {CELL} lacks pin A or Y")
    arcs = [timing for timing in outputs[0].find("timing")
            if timing.attributes.get("related_pin") == "A"]
    if len(arcs) != 1:
        raise LibertyError(f"{where}: {CELL} has {len(arcs)} timing groups from A to Y")

    found = {}
    for edge in ("cell_rise", "cell_fall"):
        tables = arcs[0].find(edge)
        if not tables:
            raise LibertyError(f"{where}: no {edge} from A to Y")
        slews, loads = index(tables[0], "index_1", where), index(tables[0], "index_2", where)
        if abs(slews[POINT[0]] - SLEW_NS) > 1e-9 or abs(loads[POINT[1]] - LOAD_PF) > 1e-9:
            raise LibertyError(f"{where}: {edge} index [{POINT[0]}][{POINT[1]}] is "
                               f"{slews[POINT[0]]} ns, {loads[POINT[1]]} pF")
        found[edge] = liberty.values(tables[0])[POINT[0]][POINT[1]] * 1e3
    found["mean"] = (found["cell_rise"] + found["cell_fall"]) / 2
    found["leakage"] = number(cell.attributes.get("cell_leakage_power"), where)
    states = {state.attributes.get("when"): state for state in cell.find("leakage_power")}
    if set(states) != {"!A", "A"}:
        raise LibertyError(f"{where}: leakage states are {sorted(states)}, not !A and A")
    for when, state in states.items():
        found[f"leakage {when}"] = number(state.attributes.get("value"), where)
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        found[name] = number(inputs[0].attributes.get(name), where) * 1e3
    return found


def read():
    return {corner: [figures(ROOT / "lib" / pattern.format(code=code)) for code in CODES]
            for corner, (pattern, _, _) in CORNERS.items()}


# -----------------------------------------------------------------------------
#  Tables
# -----------------------------------------------------------------------------

def delay_table(data):
    lines = [f"A to Y at {SLEW_NS} ns input slew and {LOAD_PF} pF load, ps; speed-up is the "
             "code-0 delay over the code's delay, less one",
             f"{'code':>4}" + "".join(f"{corner + ' ' + name:>12}" for corner in CORNERS
                                      for name in ("rise", "fall", "mean", "speed-up"))]
    for code in CODES:
        row = f"{code:>4}"
        for corner in CORNERS:
            point = data[corner][code]
            speedup = 100 * (data[corner][0]["mean"] / point["mean"] - 1)
            row += (f"{point['cell_rise']:12.2f}{point['cell_fall']:12.2f}"
                    f"{point['mean']:12.2f}{speedup:11.2f}%")
        lines.append(row)
    return lines


def leakage_table(data):
    lines = ["cell_leakage_power and states !A and A, pW; capacitance of A, fF",
             f"{'code':>4}" + "".join(f"{corner + ' ' + name:>12}" for corner in CORNERS
                                      for name in ("mean", "!A", "A", "cap A"))]
    for code in CODES:
        row = f"{code:>4}"
        for corner in CORNERS:
            point = data[corner][code]
            row += (f"{point['leakage']:12.2f}{point['leakage !A']:12.2f}"
                    f"{point['leakage A']:12.2f}{point['capacitance']:12.4f}")
        lines.append(row)
    return lines


# -----------------------------------------------------------------------------
#  Plot
# -----------------------------------------------------------------------------

def plot(data):
    """A plain SVG line plot of the mean delay against code, one line a corner."""
    means = [point["mean"] for corner in CORNERS for point in data[corner]]
    low = Y_STEP * int(min(means) // Y_STEP) - Y_STEP
    high = Y_STEP * (int(max(means) // Y_STEP) + 2)
    inner_width, inner_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x(code):
        return LEFT + PAD + (inner_width - 2 * PAD) * (code - CODES[0]) / (CODES[-1] - CODES[0])

    def y(value):
        return TOP + inner_height * (high - value) / (high - low)

    lines = ['<?xml version="1.0" encoding="UTF-8"?>',
             "<!-- icvara_inv_1_delay.svg : generated by doc/cells/delay_plot.py from "
             "lib/icvara_*_b*.lib, do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{WIDTH / 2:g}" y="22" text-anchor="middle" font-size="14">'
             f"{CELL} A to Y, {SLEW_NS} ns input slew, {LOAD_PF} pF load</text>"]

    # grid and ticks
    for value in range(low, high + 1, Y_STEP):
        lines += [f'<line x1="{LEFT}" y1="{y(value):.1f}" x2="{WIDTH - RIGHT}" '
                  f'y2="{y(value):.1f}" stroke="#dddddd"/>',
                  f'<line x1="{LEFT - 5}" y1="{y(value):.1f}" x2="{LEFT}" y2="{y(value):.1f}" '
                  'stroke="black"/>',
                  f'<text x="{LEFT - 8}" y="{y(value) + 4:.1f}" text-anchor="end">{value}</text>']
    for code in CODES:
        lines += [f'<line x1="{x(code):.1f}" y1="{HEIGHT - BOTTOM}" x2="{x(code):.1f}" '
                  f'y2="{HEIGHT - BOTTOM + 5}" stroke="black"/>',
                  f'<text x="{x(code):.1f}" y="{HEIGHT - BOTTOM + 19}" '
                  f'text-anchor="middle">{code}</text>']

    # axes and labels
    lines += [f'<line x1="{LEFT}" y1="{TOP}" x2="{LEFT}" y2="{HEIGHT - BOTTOM}" stroke="black"/>',
              f'<line x1="{LEFT}" y1="{HEIGHT - BOTTOM}" x2="{WIDTH - RIGHT}" '
              f'y2="{HEIGHT - BOTTOM}" stroke="black"/>',
              f'<text x="{LEFT + inner_width / 2:g}" y="{HEIGHT - 12}" '
              'text-anchor="middle">bias code</text>',
              f'<text x="18" y="{TOP + inner_height / 2:g}" text-anchor="middle" '
              f'transform="rotate(-90 18 {TOP + inner_height / 2:g})">'
              "mean of rise and fall delay, ps</text>"]

    # one line a corner
    for corner, (_, label, colour) in CORNERS.items():
        points = " ".join(f"{x(code):.1f},{y(data[corner][code]['mean']):.1f}" for code in CODES)
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" '
                     'stroke-width="2"/>')
        lines += [f'<circle cx="{x(code):.1f}" cy="{y(data[corner][code]["mean"]):.1f}" r="3" '
                  f'fill="{colour}"/>' for code in CODES]

    # legend
    for number_, (corner, (_, label, colour)) in enumerate(CORNERS.items()):
        top = TOP + 12 + 20 * number_
        right = WIDTH - RIGHT - 150
        lines += [f'<line x1="{right}" y1="{top}" x2="{right + 24}" y2="{top}" '
                  f'stroke="{colour}" stroke-width="2"/>',
                  f'<circle cx="{right + 12}" cy="{top}" r="3" fill="{colour}"/>',
                  f'<text x="{right + 32}" y="{top + 4}">{label}</text>']
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main():
    try:
        data = read()
    except LibertyError as error:
        print(f"delay_plot: {error}", file=sys.stderr)
        return 1
    SVG.write_text(plot(data))
    print("\n".join(delay_table(data)))
    print()
    print("\n".join(leakage_table(data)))
    print(f"\nwrote {SVG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
