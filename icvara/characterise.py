# =============================================================================
#  characterise.py : Liberty tables from ngspice runs on extracted cells
# =============================================================================

import argparse
import ast
import itertools
import operator
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from icvara import liberty
from icvara.liberty import LOAD_PF, SLEW_NS, SUPPLIES
from icvara.spice import NUMBER

# logic of each characterised cell, output -> Liberty function
FUNCTIONS = {
    "icvara_inv_1": {"Y": "!A"},
    "icvara_inv_2": {"Y": "!A"},
    "icvara_nand2_1": {"Y": "!(A*B)"},
}

# Vbb generator cells: ladder ends, each held at the bias level of its own
# side (P taps at VBP, N taps at VBN) while the select pin is measured.
# They carry no arcs, and no leakage, because their static current is the
# ladder's and follows the code of the whole generator.
LADDER_ENDS = {
    "icvara_vbbhead_1":  {"PB": "VBP", "NT": "VBN"},
    "icvara_vbbslice_1": {"PT": "VBP", "PB": "VBP", "NT": "VBN", "NB": "VBN"},
    "icvara_vbbspan_1":  {"T": "VBP", "B": "VBN"},
}

SLEW_SHARE   = 0.6               # 20 to 80 % of a straight ramp
START_NS     = 0.1
SETTLE_NS    = 0.4
SETTLE_OHM   = 60e3              # settling allowance, ohm times the load and wiring
WIRING_PF    = 0.005
SETTLED      = 0.01              # output within 1 % of its rail before the next edge
CAP_POINT    = (1, 1)            # slew and load index of the pin capacitance
STEP_NS      = 0.004             # largest time step; 0.5 ps moved no slew by 1 %
TIMEOUT_S    = 900               # ends a hung ngspice run; a table takes about 25 s
MEASURE      = re.compile(r"^\s*(p\d+_\d+_\w+|leak_\w+|static_\w+|pin_\w+)\s*=\s*(\S+)", re.I)
FATAL        = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                          r"unable to open|undefined parameter|no such vector", re.I)


class CharacterisationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
#  Corners, bias and cells
# -----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    code: int
    bias: dict

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"icvara_{self.process}_{volts}V_{temp}C_b{self.code}"

    @property
    def voltages(self):
        return {"VDD": self.vdd, "VSS": 0.0, **self.bias}


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg}


def evaluate(expression, names):
    """An arithmetic bias expression such as 'vdd*code/33'."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise CharacterisationError(f"bias expression '{expression}' is not plain arithmetic")
    try:
        return float(walk(ast.parse(expression, mode="eval")))
    except SyntaxError:
        raise CharacterisationError(f"bias expression '{expression}' does not parse")
    except ZeroDivisionError:
        raise CharacterisationError(f"bias expression '{expression}' divides by zero at {names}")


def corners(config):
    """Corners of the configuration and its included limits, with bias voltages."""
    config = Path(config)
    root = config.resolve().parents[1]
    try:
        data = tomllib.loads(config.read_text())
        found = list(data.get("corner", []))
        for include in [data["include"]] if isinstance(data.get("include"), str) \
                else data.get("include", []):
            found += tomllib.loads((root / include).read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{config} or its included limits: {error}")
    bias = data.get("library", {}).get("bias", {})
    if set(bias) != {"VBP", "VBN"}:
        raise CharacterisationError(f"{config} gives no bias for VBP and VBN in [library]")
    result = {}
    for entry in found:
        if "process" not in entry:
            continue
        names = {"vdd": entry["vdd"], **entry.get("params", {})}
        result[entry["name"]] = Corner(
            entry["name"], entry["process"], entry["vdd"], entry["temp"],
            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("params", {}).get("code", 0),
            {pin: evaluate(expression, names) for pin, expression in bias.items()})
    return result


def kit():
    return Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def header(corner):
    models = kit() / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise CharacterisationError(f"no ihp-sg13g2 models under PDK_ROOT ({models})")
    return [f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".lib {models}/cornerRES.lib res_{corner.res}",
            f".lib {models}/cornerCAP.lib cap_{corner.cap}",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib dio_{corner.process}",
            f".temp {corner.temp:g}"]


def ports(netlist, cell):
    """Port order of a cell's .subckt line."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"no netlist {path} for {cell}; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacterisationError(f"{path} holds no .subckt {cell}")


def area(lef, cell):
    """Cell area from the SIZE line of its LEF."""
    path = Path(lef)
    if not path.is_file():
        raise CharacterisationError(f"no LEF {path} for {cell}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacterisationError(f"{path} has no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# -----------------------------------------------------------------------------
#  Logic
# -----------------------------------------------------------------------------

TOKENS = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!'()&*|+^]))")


def logic(function, levels):
    """Value of a Liberty function at given input levels.

    Operators from tightest to loosest: ! and postfix ', then ^, then & and *,
    then | and +.
    """
    tokens, position = [], 0
    while position < len(function.rstrip()):
        match = TOKENS.match(function, position)
        if not match:
            raise CharacterisationError(f"function '{function}' cannot be read at "
                                        f"'{function[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    missing = sorted({token for token in tokens if token[0].isalpha() or token[0] == "_"}
                     - set(levels))
    if missing:
        raise CharacterisationError(f"function '{function}' names unknown pins {missing}")

    def fail():
        where = tokens[index] if index < len(tokens) else "its end"
        raise CharacterisationError(f"function '{function}' cannot be read at {where}")

    def operand():
        nonlocal index
        if index >= len(tokens):
            fail()
        token = tokens[index]
        index += 1
        if token == "!":
            value = not operand()
        elif token == "(":
            value = disjunction()
            if index >= len(tokens) or tokens[index] != ")":
                fail()
            index += 1
        elif token[0].isalpha() or token[0] == "_":
            value = bool(levels[token])
        else:
            index -= 1
            fail()
        while index < len(tokens) and tokens[index] == "'":
            index += 1
            value = not value
        return value

    def chain(operators, inner, combine):
        nonlocal index
        value = inner()
        while index < len(tokens) and tokens[index] in operators:
            index += 1
            value = combine(value, inner())
        return value

    def exclusive():
        return chain("^", operand, operator.xor)

    def conjunction():
        return chain("&*", exclusive, operator.and_)

    def disjunction():
        return chain("|+", conjunction, operator.or_)

    index = 0
    value = disjunction()
    if index != len(tokens):
        fail()
    return bool(value)


@dataclass(eq=False)
class ArcCase:
    output: str
    related: str
    side: dict                       # other inputs held at these levels
    rising_output: bool              # output edge when the related input rises

    @property
    def label(self):
        side = "".join(f"_{pin}{level}" for pin, level in sorted(self.side.items()))
        return f"{self.related}_{self.output}{side}"


def arc_cases(function, output, inputs):
    """Every side state under which each input switches the output."""
    cases = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = logic(function, {**side, related: 0})
            high = logic(function, {**side, related: 1})
            if low != high:
                cases.append(ArcCase(output, related, side, high))
    return cases


def sense(cases):
    kinds = {case.rising_output for case in cases}
    if kinds == {True}:
        return "positive_unate"
    if kinds == {False}:
        return "negative_unate"
    return "non_unate"


def state(levels):
    """Input levels as a measure suffix, such as 01."""
    return "".join(str(level) for level in levels)


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


# -----------------------------------------------------------------------------
#  Decks
# -----------------------------------------------------------------------------

def instance(cell, order):
    return f"xdut {' '.join(order)} {cell}"


def supplies(corner):
    return [f"v{pin.lower()} {pin} 0 {corner.voltages[pin]:.6g}" for pin in SUPPLIES]


POWER = "let power = -(v(vdd)*i(vvdd) + v(vbp)*i(vvbp) + v(vbn)*i(vvbn))"


def window(ramp, load):
    """Time in ns after an edge's start by which the output has settled."""
    return ramp + SETTLE_NS + SETTLE_OHM * (load + WIRING_PF) * 1e-3


def arc_deck(cell, order, netlist, corner, case):
    """One table: every slew and load of one arc and side state, one ngspice process."""
    vdd = corner.vdd
    v_in = {pin: vdd * level for pin, level in case.side.items()}
    lines = [f"* {cell} {case.label} at {corner.name}", *header(corner),
             f".include {Path(netlist).resolve()}",
             ".param ramp=0.1n load=1f t2=1n",
             instance(cell, order), *supplies(corner)]
    lines += [f"vside{pin.lower()} {pin} 0 {level:.6g}" for pin, level in v_in.items()]
    lines += [f"vin {case.related} 0 pwl(0 0 {START_NS}n 0 '{START_NS}n+ramp' {vdd:.6g} "
              f"{{t2}} {vdd:.6g} 't2+ramp' 0)",
              f"cload {case.output} 0 load",
              ".control", "set num_threads=1"]

    first = "rise" if case.rising_output else "fall"
    second = "fall" if case.rising_output else "rise"
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    out = f"v({case.output.lower()})"
    pin = f"v({case.related.lower()})"
    for i, slew in enumerate(SLEW_NS):
        ramp = slew / SLEW_SHARE
        for j, load in enumerate(LOAD_PF):
            settle = window(ramp, load)
            t1 = START_NS
            t2 = t1 + settle
            stop = t2 + settle
            step = min(max(ramp / 40, 0.5e-3), STEP_NS)
            tag = f"p{i}_{j}"
            lines += [
                f"alterparam ramp={ramp:.6g}n", f"alterparam load={load:.6g}p",
                f"alterparam t2={t2:.6g}n", "reset",
                f"tran {step:.4g}n {stop:.6g}n",
                POWER, f"let charge = -i(vin)",
                f"meas tran {tag}_d1 trig {pin} val={half:.6g} rise=1 "
                f"targ {out} val={half:.6g} {first}=1",
                f"meas tran {tag}_d2 trig {pin} val={half:.6g} fall=1 "
                f"targ {out} val={half:.6g} {second}=1",
                f"meas tran {tag}_s1 trig {out} val={low if first == 'rise' else high:.6g} {first}=1 "
                f"targ {out} val={high if first == 'rise' else low:.6g} {first}=1",
                f"meas tran {tag}_s2 trig {out} val={low if second == 'rise' else high:.6g} "
                f"{second}=1 targ {out} val={high if second == 'rise' else low:.6g} {second}=1",
                f"meas tran {tag}_e1 integ power from={t1:.6g}n to={t2:.6g}n",
                f"meas tran {tag}_e2 integ power from={t2:.6g}n to={stop:.6g}n",
                f"meas tran {tag}_q1 integ charge from={t1:.6g}n to={t2:.6g}n",
                f"meas tran {tag}_q2 integ charge from={t2:.6g}n to={stop:.6g}n",
                f"meas tran {tag}_v1 find {out} at={t2 - 1e-3:.6g}n",
                f"meas tran {tag}_v2 find {out} at={stop - 1e-3:.6g}n",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_head(title, cell, order, netlist, corner):
    """Title, models, the cell's netlist, its instance and supplies."""
    return [f"* {title}", *header(corner), f".include {Path(netlist).resolve()}",
            instance(cell, order), *supplies(corner)]


def leakage_deck(cell, order, netlist, corner, inputs):
    """Static power of every input state, one ngspice process."""
    lines = deck_head(f"{cell} leakage at {corner.name}", cell, order, netlist, corner)
    lines += [f"vin{pin.lower()} {pin} 0 0" for pin in inputs]
    lines += [".control", "set num_threads=1"]

    # gate leakage is fed by the input drivers, so their power counts too
    drawn = POWER[:-1] + "".join(f" + v({pin.lower()})*i(vin{pin.lower()})" for pin in inputs) + ")"
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        suffix = state(levels)
        lines += [f"alter vin{pin.lower()} dc={corner.vdd * level:.6g}"
                  for pin, level in zip(inputs, levels)]
        lines += ["op", drawn, f"echo leak_{suffix} = $&power",
                  POWER, f"echo static_{suffix} = $&power"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(cell, order, netlist, corner, pin, ends):
    """Charge of one input over a rising and a falling ramp at the table's
    pin-capacitance slew, the ladder ends held at their bias levels."""
    vdd = corner.vdd
    ramp = SLEW_NS[CAP_POINT[0]] / SLEW_SHARE
    settle = window(ramp, 0)
    t1 = START_NS
    t2 = t1 + settle
    stop = t2 + settle
    step = min(max(ramp / 40, 0.5e-3), STEP_NS)
    lines = deck_head(f"{cell} {pin} capacitance at {corner.name}", cell, order, netlist, corner)
    lines += [f"vend{end.lower()} {end} 0 {corner.voltages[level]:.6g}"
              for end, level in ends.items()]
    lines += [f"vin {pin} 0 pwl(0 0 {t1:.6g}n 0 {t1 + ramp:.6g}n {vdd:.6g} "
              f"{t2:.6g}n {vdd:.6g} {t2 + ramp:.6g}n 0)",
              ".control", "set num_threads=1",
              f"tran {step:.4g}n {stop:.6g}n",
              "let charge = -i(vin)",
              f"meas tran pin_q1 integ charge from={t1:.6g}n to={t2:.6g}n",
              f"meas tran pin_q2 integ charge from={t2:.6g}n to={stop:.6g}n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


END_HZ = 1e6                         # well below the ends' RC corner of some 10 GHz


def ends_deck(cell, order, netlist, corner, ends):
    """Small-signal capacitance of each ladder end, the others held at
    their bias levels, from the imaginary part of its source current."""
    lines = deck_head(f"{cell} ladder end capacitance at {corner.name}", cell, order, netlist,
                      corner)
    lines += [f"vend{end.lower()} {end} 0 dc {corner.voltages[level]:.6g} ac 0"
              for end, level in ends.items()]
    lines += [f"vin{pin.lower()} {pin} 0 0" for pin in order
              if pin not in SUPPLIES and pin not in ends]
    lines += [".control", "set num_threads=1"]
    for end in ends:
        source = f"vend{end.lower()}"
        lines += [f"alter @{source}[acmag] = 1",
                  f"ac lin 1 {END_HZ:g} {END_HZ:g}",
                  f"let cap = imag(i({source})) / (2 * pi * {END_HZ:g})",
                  f"echo pin_c_{end.lower()} = $&cap",
                  f"alter @{source}[acmag] = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def run(deck, folder):
    """One deck, one ngspice process on one thread, in its own folder."""
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on the PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"ngspice on {folder}/run.sp did not finish within "
                                    f"the time-out of {TIMEOUT_S:g} s")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice exited {result.returncode}; see {folder}/run.log")
    return log


def read_measures(log, wanted, where):
    """Values of 'name = number' lines; a failed, missing or garbled one is an error."""
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if fatal:
        raise CharacterisationError(f"{where}: ngspice reported '{fatal[0]}'")
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if not NUMBER.match(value):
            raise CharacterisationError(f"{where}: {name} printed '{value}', not a number")
        found[name] = float(value)
    failed = [line.strip() for line in log.splitlines()
              if "failed" in line.lower() and "meas" in line.lower()]
    missing = [name for name in wanted if name not in found]
    if failed or missing:
        detail = failed[0] if failed else f"no value for {missing[0]}"
        raise CharacterisationError(f"{where}: measure failed ({detail}); "
                                    f"{len(missing)} of {len(wanted)} values missing")
    extra = [name for name in found if name not in wanted]
    if extra:
        raise CharacterisationError(f"{where}: {extra[0]} lies past the "
                                    f"{len(SLEW_NS)} by {len(LOAD_PF)} grid")
    return found


KINDS = ("d1", "d2", "s1", "s2", "e1", "e2", "q1", "q2", "v1", "v2")


def arc_names():
    return [f"p{i}_{j}_{kind}" for i in range(len(SLEW_NS)) for j in range(len(LOAD_PF))
            for kind in KINDS]


def arc_tables(found, case, vdd, static, where):
    """Liberty tables of one arc case from its measures.

    static gives the supplies' power in each input state, in W; it is taken
    from operating points because a transient sample still carries the tail
    of the edge.
    """
    high = static({**case.side, case.related: 1})
    low = static({**case.side, case.related: 0})
    tables = {name: [[0.0] * len(LOAD_PF) for _ in SLEW_NS]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                           "rise_power", "fall_power")}
    charge = {}
    first, second = ("rise", "fall") if case.rising_output else ("fall", "rise")
    after_first = vdd if case.rising_output else 0.0
    limit = SETTLED * vdd * (1 + 1e-9)
    for i, j in itertools.product(range(len(SLEW_NS)), range(len(LOAD_PF))):
        value = {kind: found[f"p{i}_{j}_{kind}"] for kind in KINDS}
        if abs(value["v1"] - after_first) > limit or abs(value["v2"] - (vdd - after_first)) > limit:
            raise CharacterisationError(f"{where}: output not settled at slew "
                                        f"{SLEW_NS[i]} ns, load {LOAD_PF[j]} pF")
        settle = window(SLEW_NS[i] / SLEW_SHARE, LOAD_PF[j])
        load_energy = LOAD_PF[j] * 1e-12 * vdd ** 2
        energy = {first: value["e1"] - high * (settle * 1e-9),
                  second: value["e2"] - low * (settle * 1e-9)}
        energy["rise"] -= load_energy
        for edge, key in ((first, "d1"), (second, "d2")):
            tables[f"cell_{edge}"][i][j] = value[key] * 1e9
        for edge, key in ((first, "s1"), (second, "s2")):
            tables[f"{edge}_transition"][i][j] = value[key] * 1e9
        for edge in ("rise", "fall"):
            tables[f"{edge}_power"][i][j] = energy[edge] * 1e12
        if (i, j) == CAP_POINT:
            charge = {"rise": value["q1"] / vdd * 1e12, "fall": -value["q2"] / vdd * 1e12}
    for name, rows in tables.items():
        if "power" in name:
            continue
        if any(value <= 0 for line in rows for value in line):
            raise CharacterisationError(f"{where}: {name} holds a value that is not positive")
    return tables, charge


def worst(tables_by_case):
    """Point by point, the slowest side state of each edge, with its slew and energy."""
    first = next(iter(tables_by_case.values()))
    result = {name: [line[:] for line in rows] for name, rows in first.items()}
    for edge in ("rise", "fall"):
        for i, j in itertools.product(range(len(SLEW_NS)), range(len(LOAD_PF))):
            slowest = max(tables_by_case.values(), key=lambda tables: tables[f"cell_{edge}"][i][j])
            for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                result[name][i][j] = slowest[name][i][j]
    return result


# -----------------------------------------------------------------------------
#  Characterisation of one cell at one corner
# -----------------------------------------------------------------------------

def tasks(cell, netlist, corner, folder):
    """The decks of one cell at one corner, (name, folder, deck, wanted), and its inputs."""
    order = ports(netlist, cell)
    if cell in LADDER_ENDS:
        ends = LADDER_ENDS[cell]
        if missing := [pin for pin in [*ends, *SUPPLIES] if pin not in order]:
            raise CharacterisationError(f"{netlist}: {cell} lacks pins {' '.join(missing)}")
        inputs = [pin for pin in order if pin not in SUPPLIES and pin not in ends]
        work = [("ends", folder / "ends", ends_deck(cell, order, netlist, corner, ends),
                 [f"pin_c_{end.lower()}" for end in ends])]
        work += [(pin, folder / pin, capacitance_deck(cell, order, netlist, corner, pin, ends),
                  ["pin_q1", "pin_q2"]) for pin in inputs]
        return work, inputs
    functions = FUNCTIONS.get(cell)
    if functions is None:
        raise CharacterisationError(f"{cell} has no logic function to characterise")
    outputs = list(functions)
    inputs = [pin for pin in order if pin not in SUPPLIES and pin not in outputs]
    unknown = [pin for pin in functions if pin not in order]
    if unknown or set(SUPPLIES) - set(order):
        raise CharacterisationError(f"{netlist}: {cell} lacks pins {unknown or SUPPLIES}")
    work = [("leakage", folder / "leakage", leakage_deck(cell, order, netlist, corner, inputs),
             [f"{kind}_{state(levels)}" for kind in ("leak", "static")
              for levels in itertools.product((0, 1), repeat=len(inputs))])]
    for output, function in functions.items():
        for case in arc_cases(function, output, inputs):
            work.append((case, folder / case.label,
                         arc_deck(cell, order, netlist, corner, case), arc_names()))
    return work, inputs


def assemble_ladder(cell, corner, lef, inputs, results):
    """A Liberty cell of the Vbb generator: input capacitance and the ladder
    ends as inout pins."""
    pins = []
    for name in inputs:
        charge = results[name]
        pin = liberty.Pin(name, "input", rise_capacitance=charge["pin_q1"] / corner.vdd * 1e12,
                          fall_capacitance=-charge["pin_q2"] / corner.vdd * 1e12)
        if min(pin.rise_capacitance, pin.fall_capacitance) <= 0:
            raise CharacterisationError(f"{cell} {name} at {corner.name}: capacitance is not "
                                        f"positive")
        pins.append(pin)
    for end in LADDER_ENDS[cell]:
        value = -results["ends"][f"pin_c_{end.lower()}"] * 1e12
        if value <= 0:
            raise CharacterisationError(f"{cell} {end} at {corner.name}: capacitance "
                                        f"{value:.3g} pF is not positive")
        pins.append(liberty.Pin(end, "inout", rise_capacitance=value, fall_capacitance=value))
    return liberty.Cell(cell, area(lef, cell), pins, {}, dont_use=True)


def assemble(cell, corner, lef, inputs, results):
    """A Liberty cell from the measures of its decks."""
    if cell in LADDER_ENDS:
        return assemble_ladder(cell, corner, lef, inputs, results)
    functions = FUNCTIONS[cell]
    leakage_values = results.pop("leakage")

    def static(levels):
        return leakage_values[f"static_{state(levels[pin] for pin in inputs)}"]

    leakage = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        value = leakage_values[f"leak_{state(levels)}"] * 1e12
        if value <= 0:
            raise CharacterisationError(f"{cell} at {corner.name}: leakage {value:.3g} pW "
                                        f"is not positive")
        leakage[when(dict(zip(inputs, levels)))] = value

    pins = {pin: liberty.Pin(pin, "input") for pin in inputs}
    charges = {pin: [] for pin in inputs}
    output_pins = []
    for output, function in functions.items():
        pin = liberty.Pin(output, "output", function=function)
        cases = [case for case in results if case.output == output]
        for related in inputs:
            mine = [case for case in cases if case.related == related]
            if not mine:
                continue
            tables = {}
            for case in mine:
                where = f"{cell} {case.label} at {corner.name}"
                tables[case.label], charge = arc_tables(results[case], case, corner.vdd,
                                                        static, where)
                charges[related].append(charge)
            pin.arcs.append(liberty.Arc(related, sense(mine), worst(tables)))
        output_pins.append(pin)
    for name, found in charges.items():
        if not found:
            raise CharacterisationError(f"{cell}: input {name} switches no output")
        pins[name].rise_capacitance = max(charge["rise"] for charge in found)
        pins[name].fall_capacitance = max(charge["fall"] for charge in found)
    return liberty.Cell(cell, area(lef, cell), [*pins.values(), *output_pins], leakage)


def characterise(cells, corner_list, extracted, lef, out, work, jobs):
    """Every cell at every corner; one Liberty file per corner. Returns run times."""
    plan = []
    for corner in corner_list:
        for cell in cells:
            netlist = Path(extracted.format(cell=cell))
            folder = Path(work) / corner.name / cell
            decks, inputs = tasks(cell, netlist, corner, folder)
            plan.append((corner, cell, inputs, decks))

    def one(item):
        name, folder, deck, wanted = item
        start = time.perf_counter()
        log = run(deck, folder)
        return name, read_measures(log, wanted, str(folder)), time.perf_counter() - start

    seconds = {}
    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, cell, inputs, [pool.submit(one, deck) for deck in decks])
                   for corner, cell, inputs, decks in plan]
        libraries = {}
        for corner, cell, inputs, pending in futures:
            results = {}
            for future in pending:
                name, found, elapsed = future.result()
                results[name] = found
                seconds[cell] = seconds.get(cell, 0.0) + elapsed
            libraries.setdefault(corner.name, (corner, []))[1].append(
                assemble(cell, corner, lef.format(cell=cell), inputs, results))
    wall = time.perf_counter() - start

    Path(out).mkdir(parents=True, exist_ok=True)
    for corner, cell_list in libraries.values():
        library = liberty.Library(corner.library, corner.vdd, corner.temp,
                                  corner.voltages, cell_list)
        liberty.write(library, Path(out) / f"{corner.library}.lib")
    return seconds, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.characterise",
                                     description="Liberty from ngspice runs on extracted cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/icvara.toml")
    parser.add_argument("--corner", action="append", help="default: every corner")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    # one worker a core the process may run on, which taskset or a container
    # can hold below os.cpu_count()
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    try:
        known = corners(args.config)
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CharacterisationError(f"no corner {unknown[0]} in {args.config}")
        seconds, wall = characterise(args.cells, [known[name] for name in names], args.extracted,
                                     args.lef, args.out, args.work, max(1, args.jobs))
    except (CharacterisationError, liberty.LibertyError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for cell, total in seconds.items():
        print(f"{cell}: {total:.1f} ngspice seconds over {len(names)} corners")
    print(f"characterised {len(args.cells)} cells at {len(names)} corners in {wall:.1f} s "
          f"on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
