# =============================================================================
#  blockcdl.py : block CDL writer from structural Verilog
# =============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl

# -----------------------------------------------------------------------------
#  Settings
# -----------------------------------------------------------------------------

MACRO      = "USE_POWER_PINS"
KIT_CDL    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
RULE       = "*" * 72

COMMENT   = re.compile(r"/\*.*?\*/|//[^\n]*", re.DOTALL)
DIRECTIVE = re.compile(r"`(\w+)\s*(.*)$")
TOKEN     = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([()\[\],;.:]))")
KEYWORDS  = {"module", "endmodule", "input", "output", "inout", "wire"}


class BlockError(ValueError):
    pass


@dataclass
class Net:
    name: str
    msb: int = None
    lsb: int = None

    def bits(self):
        if self.msb is None:
            return [self.name]
        step = -1 if self.msb > self.lsb else 1
        return [f"{self.name}[{i}]" for i in range(self.msb, self.lsb + step, step)]


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# -----------------------------------------------------------------------------
#  Comments and directives
# -----------------------------------------------------------------------------

def blank(match):
    return "".join(c if c == "\n" else " " for c in match.group())


def active_lines(text, source):
    """Source lines as seen with USE_POWER_PINS defined, comments blanked."""
    text = COMMENT.sub(blank, text)
    lines = text.split("\n")
    for number, line in enumerate(lines, 1):
        if "/*" in line:
            raise BlockError(f"{source}:{number}: comment '/*' is not closed")

    kept = []
    stack = []
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        stripped = line.strip()
        if "`" not in line:
            kept.append((number, line if all(active for active, _, _ in stack) else ""))
            continue

        match = DIRECTIVE.match(stripped)
        if not match:
            raise BlockError(f"{where}: directive must stand on its own line: '{stripped}'")
        word, argument = match.group(1), match.group(2).strip()
        if word in ("else", "endif") and not stack:
            raise BlockError(f"{where}: `{word} without `ifdef")
        if word == "ifdef" and argument == MACRO:
            stack.append([True, number, False])
        elif word == "else" and not argument:
            if stack[-1][2]:
                raise BlockError(f"{where}: second `else of the `ifdef on line {stack[-1][1]}")
            stack[-1][0] = not stack[-1][0]
            stack[-1][2] = True
        elif word == "endif" and not argument:
            stack.pop()
        elif word != "timescale":
            raise BlockError(f"{where}: directive '{stripped}' is not handled, only "
                             f"`ifdef {MACRO}, `else, `endif and `timescale are")
        kept.append((number, ""))

    if stack:
        raise BlockError(f"{source}:{stack[-1][1]}: `ifdef {MACRO} has no `endif")
    return kept


def tokens(text, source):
    """(text, line number) of every token of the active lines."""
    found = []
    for number, line in active_lines(text, source):
        position = 0
        while line[position:].strip():
            match = TOKEN.match(line, position)
            if not match:
                raise BlockError(f"{source}:{number}: cannot read "
                                 f"'{line[position:].strip()}'")
            found.append((match.group(match.lastindex), number))
            position = match.end()
    return found


# -----------------------------------------------------------------------------
#  Module parser
# -----------------------------------------------------------------------------

class Parser:
    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.index = 0

    def where(self):
        if self.index < len(self.items):
            return f"{self.source}:{self.items[self.index][1]}"
        last = self.items[-1][1] if self.items else 1
        return f"{self.source}:{last}"

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def take(self):
        word = self.peek()
        if word is None:
            raise BlockError(f"{self.where()}: netlist ends early")
        self.index += 1
        return word

    def expect(self, *choices):
        word = self.peek()
        if word not in choices:
            found = "end of file" if word is None else f"'{word}'"
            wanted = " or ".join(f"'{c}'" for c in choices)
            raise BlockError(f"{self.where()}: expected {wanted}, found {found}")
        self.index += 1
        return word

    def name(self, what):
        word = self.peek()
        if word is None or not re.match(r"[A-Za-z_]", word) or word in KEYWORDS:
            found = "end of file" if word is None else f"'{word}'"
            raise BlockError(f"{self.where()}: expected {what}, found {found}")
        self.index += 1
        return word

    def number(self):
        word = self.peek()
        if word is None or not word.isdigit():
            found = "end of file" if word is None else f"'{word}'"
            raise BlockError(f"{self.where()}: expected a number, found {found}")
        self.index += 1
        return int(word)

    def span(self):
        if self.peek() != "[":
            return None, None
        self.take()
        msb = self.number()
        self.expect(":")
        lsb = self.number()
        self.expect("]")
        return msb, lsb

    # module and its ports

    def module(self):
        self.expect("module")
        module = Module(self.name("a module name"))
        if self.peek() == "(":
            self.take()
            if self.peek() != ")":
                self.ports(module)
            self.expect(")")
        self.expect(";")

        while self.peek() != "endmodule":
            if self.peek() is None:
                raise BlockError(f"{self.where()}: module {module.name} has no endmodule")
            if self.peek() == "wire":
                self.wires(module)
            elif self.peek() in DIRECTIONS:
                raise BlockError(f"{self.where()}: port declarations must be in the "
                                 f"module header")
            else:
                self.instance(module)
        self.take()

        if self.peek() == "module":
            raise BlockError(f"{self.where()}: second module in the file, only one is read")
        if self.peek() is not None:
            raise BlockError(f"{self.where()}: expected end of file after endmodule, "
                             f"found '{self.peek()}'")
        return module

    def ports(self, module):
        direction = None
        while True:
            if self.peek() in DIRECTIONS:
                direction = self.take()
                if self.peek() == "wire":
                    self.take()
                msb, lsb = self.span()
            elif direction is None:
                raise BlockError(f"{self.where()}: port '{self.peek()}' has no direction")
            name = self.name("a port name")
            self.declare(module, Net(name, msb, lsb))
            module.ports.append(name)
            module.directions[name] = direction
            if self.peek() != ",":
                return
            self.take()

    def wires(self, module):
        self.expect("wire")
        msb, lsb = self.span()
        while True:
            self.declare(module, Net(self.name("a wire name"), msb, lsb))
            if self.expect(",", ";") == ";":
                return

    def declare(self, module, net):
        if net.name in module.nets:
            raise BlockError(f"{self.where()}: {net.name} is declared twice")
        module.nets[net.name] = net

    # instances

    def instance(self, module):
        line = self.items[self.index][1]
        cell = self.name("a cell name")
        instance = Instance(cell, self.name("an instance name"), line)
        if any(other.name == instance.name for other in module.instances):
            raise BlockError(f"{self.where()}: instance {instance.name} is placed twice")

        self.expect("(")
        closed = self.peek() == ")"
        while not closed:
            if self.peek() != "." and re.match(r"[A-Za-z_]", self.peek() or ""):
                raise BlockError(f"{self.where()}: positional connection in "
                                 f"{instance.name}, only named connections .PIN(net) "
                                 f"are handled")
            self.expect(".")
            line = self.items[self.index][1]
            pin = self.name("a pin name")
            if pin in instance.pins:
                raise BlockError(f"{self.where()}: pin {pin} of {instance.name} is "
                                 f"connected twice")
            self.expect("(")
            instance.pins[pin] = self.bit(module) if self.peek() != ")" else None
            instance.lines[pin] = line
            self.expect(")")
            closed = self.expect(",", ")") == ")"
        if not instance.pins:
            self.expect(")")
        self.expect(";")
        module.instances.append(instance)

    def bit(self, module):
        where = self.where()
        name = self.name("a net name")
        if name not in module.nets:
            raise BlockError(f"{where}: net {name} is neither a port nor a declared wire")
        net = module.nets[name]
        if self.peek() != "[":
            if net.msb is not None:
                raise BlockError(f"{where}: bus {name}[{net.msb}:{net.lsb}] needs an index")
            return name
        self.take()
        index = self.number()
        self.expect("]")
        if net.msb is None:
            raise BlockError(f"{where}: {name} is not a bus and takes no index")
        if not min(net.msb, net.lsb) <= index <= max(net.msb, net.lsb):
            raise BlockError(f"{where}: index {index} is outside {name}[{net.msb}:{net.lsb}]")
        return f"{name}[{index}]"


def parse(text, source="<verilog>"):
    """Read the one module of a structural netlist."""
    return Parser(text, source).module()


# -----------------------------------------------------------------------------
#  Cell pin orders
# -----------------------------------------------------------------------------

def kit_ports(path):
    """Port order of every subcircuit of the kit CDL."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: kit CDL not found")
    ports = {}
    for _, line in cdl.logical_lines(path.read_text(), str(path)):
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT":
            ports[words[1]] = words[2:]
    return ports


class Library:
    def __init__(self, cells_dir, kit_cdl):
        self.cells_dir = Path(cells_dir)
        self.kit_cdl = kit_cdl
        self.kit = None
        self.known = {}

    def ports(self, cell, where):
        if cell not in self.known:
            own = self.cells_dir / f"{cell}.cdl"
            if own.is_file():
                self.known[cell] = cdl.read(own, cell).ports
            else:
                if self.kit is None:
                    if not self.kit_cdl:
                        raise BlockError(f"{where}: cell {cell} has no {own} and PDK_ROOT "
                                         f"is not set for the kit CDL")
                    self.kit = kit_ports(self.kit_cdl)
                if cell not in self.kit:
                    raise BlockError(f"{where}: unknown cell {cell}, neither {own} nor "
                                     f"the kit CDL {self.kit_cdl} defines it")
                self.known[cell] = self.kit[cell]
        return self.known[cell]


# -----------------------------------------------------------------------------
#  CDL writer
# -----------------------------------------------------------------------------

def label(path):
    """Path as written in the banner, relative to the working folder if inside it."""
    path = Path(path)
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            pass
    return path.as_posix()


def default_kit():
    root = os.environ.get("PDK_ROOT")
    return str(Path(root) / KIT_CDL) if root else None


def render(source, cells_dir="cells", kit_cdl=None):
    """Return the CDL text of the block netlist in source."""
    source = Path(source)
    if not source.is_file():
        raise BlockError(f"{source}: netlist not found")
    module = parse(source.read_text(), str(source))
    library = Library(cells_dir, kit_cdl if kit_cdl is not None else default_kit())

    pins = [bit for name in module.ports for bit in module.nets[name].bits()]
    info = []
    for letter in "IOB":
        for name in module.ports:
            if DIRECTIONS[module.directions[name]] == letter:
                info += [f"{bit}:{letter}" for bit in module.nets[name].bits()]

    lines = [RULE,
             f"*  {module.name}.cdl : block netlist of {module.name}",
             RULE,
             f"* Generated by icvara/blockcdl.py from {label(source)}.",
             "* Do not edit by hand.",
             "",
             " ".join([".SUBCKT", module.name] + pins),
             " ".join(["*.PININFO"] + info)]

    for instance in module.instances:
        where = f"{source}:{instance.line}"
        order = library.ports(instance.cell, where)
        for pin in instance.pins:
            if pin not in order:
                raise BlockError(f"{source}:{instance.lines[pin]}: {instance.cell} has "
                                 f"no pin {pin} (instance {instance.name}), its pins "
                                 f"are {' '.join(order)}")
        for pin in order:
            if instance.pins.get(pin) is None:
                raise BlockError(f"{where}: pin {pin} of {instance.name} "
                                 f"({instance.cell}) is not connected")
        nets = [instance.pins[pin] for pin in order]
        lines.append(" ".join([f"X{instance.name}"] + nets + [instance.cell]))

    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.blockcdl",
                                     description="Write the CDL of a structural Verilog "
                                                 "block netlist.")
    parser.add_argument("netlist", help="structural Verilog of one module")
    parser.add_argument("--out", help="CDL file to write (default: standard output)")
    parser.add_argument("--cells", default="cells", help="folder of the icvara cell CDL")
    parser.add_argument("--kit-cdl", default=default_kit(),
                        help="CDL of the kit's standard cells")
    args = parser.parse_args(argv)

    try:
        text = render(args.netlist, args.cells, args.kit_cdl)
    except (BlockError, cdl.CdlError) as error:
        print(f"icvara.blockcdl: {error}", file=sys.stderr)
        return 1

    if args.out:
        Path(args.out).write_text(text, newline="\n")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
