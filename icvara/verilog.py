# =============================================================================
#  verilog.py : cell models with specify delays from a Liberty file
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from icvara import liberty
from icvara.characterise import FUNCTIONS
from icvara.liberty import LOAD_PF, SLEW_NS, SUPPLIES, LibertyError

# table point of every specify delay: input slew and output load index
POINT = (1, 1)


def expression(function):
    """A Liberty function as a Verilog expression."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    if not re.fullmatch(r"[\sA-Za-z_0-9~&|^()]+", text):
        raise LibertyError(f"function '{function}' has a character Verilog cannot take")
    return text


def delays(lib, cell):
    """{(related, output): (rise ns, fall ns)} at POINT, with each output's function."""
    found = lib.find("cell", cell)
    if not found:
        raise LibertyError(f"the Liberty file holds no cell {cell}")
    pins, paths = {}, {}
    for pin in found[0].find("pin"):
        name = pin.arguments[0]
        pins[name] = (pin.attributes.get("direction"), pin.attributes.get("function"))
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            edges = []
            for table in ("cell_rise", "cell_fall"):
                groups = timing.find(table)
                if not groups:
                    raise LibertyError(f"{cell} {related} to {name} has no {table}")
                rows = liberty.values(groups[0])
                if len(rows) != len(SLEW_NS) or any(len(row) != len(LOAD_PF) for row in rows):
                    raise LibertyError(f"{cell} {related} to {name}: {table} is not "
                                       f"{len(SLEW_NS)} by {len(LOAD_PF)}")
                edges.append(rows[POINT[0]][POINT[1]])
            paths[(related, name)] = tuple(edges)
    return pins, paths


def model(cell, lib_path):
    """The Verilog text of one cell."""
    lib = liberty.parse(Path(lib_path).read_text())
    pins, paths = delays(lib, cell)
    inputs = [name for name, (direction, _) in pins.items() if direction == "input"]
    outputs = [name for name, (direction, _) in pins.items() if direction == "output"]
    if not outputs:
        raise LibertyError(f"{cell} has no output pin in {lib_path}")
    missing = [name for name in FUNCTIONS.get(cell, {}) if name not in outputs]
    if missing:
        raise LibertyError(f"{cell}: output {missing[0]} is missing from {lib_path}")

    ruler = "// " + "=" * 76
    lines = [ruler, f"//  {cell}.v : functional model with specify delays", ruler,
             f"//  Written by icvara.verilog from {Path(lib_path).name}; delays are the",
             f"//  tables' values at {SLEW_NS[POINT[0]]} ns input slew and {LOAD_PF[POINT[1]]} pF load.",
             "", "`timescale 1ns / 1ps", "", f"module {cell} (", "`ifdef USE_POWER_PINS"]
    lines += [f"    inout  {supply}," for supply in SUPPLIES]
    lines.append("`endif")
    ports = [f"    input  {name}" for name in inputs] + [f"    output {name}" for name in outputs]
    lines += [port + ("," if number < len(ports) - 1 else "") for number, port in enumerate(ports)]
    lines += [");", ""]
    for name in outputs:
        lines.append(f"    assign {name} = {expression(pins[name][1])};")
    lines += ["", "    specify"]
    for (related, output), (rise, fall) in paths.items():
        lines.append(f"        ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["    endspecify", "", "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.verilog",
                                     description="cell models with delays from Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="Liberty file of the delays")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for cell in args.cells:
            (out / f"{cell}.v").write_text(model(cell, args.lib))
    except (LibertyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
