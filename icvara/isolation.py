# =============================================================================
#  isolation.py : kit DRC, kit LVS and NMOS body check of an island
# =============================================================================

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .cdl import RES_MODELS, logical_lines

# -----------------------------------------------------------------------------
#  Settings
# -----------------------------------------------------------------------------

KIT        = "ihp-sg13g2"
BODY_NET   = "VBN"
KIT_BODY   = "VSS"
KIT_CELLS  = "sg13g2_"
MAX_DEPTH  = 16
TIMEOUT    = 7200
MATCH      = "Congratulations! Netlists match."
MISMATCH   = "ERROR : Netlists don't match"
DENSITY    = "density rules not run, because the layout is not a filled tile"
COPY_INDEX = re.compile(r"\$\d+$")

# run_drc.py passes --density_thr to every deck as its thread count, not
# only to the density deck, so it is set to one with density switched off.
DRC_FLAGS = ["--mp=1", "--no_density", "--density_thr=1"]

# Deep mode keeps each cell's own pin labels (A, Y) inside the cell.  Flat
# mode joins them with the array's port labels into nets such as A|A0, which
# the deck's strict top-level port check refuses.
LVS_FLAGS = ["--run_mode=deep"]


class IsolationError(RuntimeError):
    pass


class NetlistError(IsolationError):
    pass


# -----------------------------------------------------------------------------
#  Extracted netlist reader
# -----------------------------------------------------------------------------

@dataclass
class Mosfet:
    name: str
    nets: list
    model: str
    cell: str = ""


@dataclass
class Instance:
    name: str
    nets: list
    cell: str


@dataclass
class Subckt:
    name: str
    ports: list
    mosfets: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    other_nets: set = field(default_factory=set)

    def nets(self):
        found = set(self.ports) | self.other_nets
        for mosfet in self.mosfets:
            found.update(mosfet.nets)
        return found


def parse_netlist(text, source="<netlist>"):
    """Return every subcircuit of an extracted SPICE netlist, by name."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source, NetlistError):
        where = f"{source}:{number}"
        upper = line.upper()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if upper.startswith(".SUBCKT"):
            if current:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:])
        elif upper.startswith(".ENDS"):
            if not current:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"{where}: .ENDS {words[1]} closes {current.name}")
            subckts[current.name] = current
            current = None
        elif line.startswith(".") and not current:
            continue
        elif not current:
            raise NetlistError(f"{where}: cannot read '{line}' outside a subcircuit")
        elif line[0] in "Mm":
            fields = words[1:6]
            if len(fields) < 5 or any("=" in word for word in fields):
                raise NetlistError(f"{where}: MOSFET needs four nets and a model, got '{line}'")
            if any("=" not in word for word in words[6:]):
                raise NetlistError(f"{where}: MOSFET {words[0]} has a parameter without '=', "
                                   f"got '{line}'")
            current.mosfets.append(Mosfet(words[0], fields[:4], fields[4]))
        elif line[0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 1:
                raise NetlistError(f"{where}: instance without a subcircuit, got '{line}'")
            current.instances.append(Instance(words[0], nets[:-1], nets[-1]))
        elif line[0] in "RrCcDdQq":
            current.other_nets.update(word for word in words[1:] if "=" not in word)
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if current:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ENDS")
    return subckts


def flatten(subckts, cell, source, depth=0):
    """The cell as one subcircuit, each MOSFET named by its instance path."""
    if depth > MAX_DEPTH:
        raise NetlistError(f"{source}: instances nest deeper than {MAX_DEPTH} levels at {cell}")
    top = subckts[cell]
    flat = Subckt(top.name, list(top.ports), other_nets=set(top.other_nets))
    flat.mosfets = [Mosfet(m.name, list(m.nets), m.model, m.cell or cell) for m in top.mosfets]
    for instance in top.instances:
        if instance.cell not in subckts:
            raise NetlistError(f"{source}: {cell} instance {instance.name} of "
                               f"{instance.cell}, which the netlist does not define")
        inner = flatten(subckts, instance.cell, source, depth + 1)
        if len(inner.ports) != len(instance.nets):
            raise NetlistError(f"{source}: {cell} instance {instance.name} gives "
                               f"{len(instance.nets)} nets to the {len(inner.ports)} "
                               f"ports of {instance.cell}")
        wiring = dict(zip(inner.ports, instance.nets))

        def outer(net):
            return wiring.get(net, f"{instance.name}/{net}")

        for mosfet in inner.mosfets:
            flat.mosfets.append(Mosfet(f"{instance.name}/{mosfet.name}",
                                       [outer(net) for net in mosfet.nets], mosfet.model,
                                       mosfet.cell))
        flat.other_nets.update(outer(net) for net in inner.other_nets)
    return flat


def read_netlist(path, cell):
    """Read the cell from an extracted netlist, flattened."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist not found")
    subckts = parse_netlist(path.read_text(errors="replace"), str(path))
    if not any(subckt.mosfets for subckt in subckts.values()):
        raise NetlistError(f"{path}: no MOSFET in the netlist")
    if cell not in subckts:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return flatten(subckts, cell, str(path))


# -----------------------------------------------------------------------------
#  Body check
# -----------------------------------------------------------------------------

def labels(net):
    """The labels KLayout joined into one net name (VBN|VSS$2 gives VBN, VSS)."""
    return COPY_INDEX.sub("", net).split("|")


def _bodies(count, net):
    return f"{count} NMOS {'body' if count == 1 else 'bodies'} on {net}"


@dataclass
class Bodies:
    nmos: Counter
    pmos: Counter
    kit: Counter
    failures: list


def body_check(subckt):
    """Count MOSFET bodies by net and list what breaks the island."""
    nmos, pmos, kit, unknown = Counter(), Counter(), Counter(), []
    for mosfet in subckt.mosfets:
        model = mosfet.model.lower()
        if "nmos" in model and mosfet.cell.startswith(KIT_CELLS):
            kit[mosfet.nets[3]] += 1
        elif "nmos" in model:
            nmos[mosfet.nets[3]] += 1
        elif "pmos" in model:
            pmos[mosfet.nets[3]] += 1
        else:
            unknown.append(f"MOSFET {mosfet.name} has model {mosfet.model}, "
                           f"neither NMOS nor PMOS")

    failures = [_bodies(count, net) for net, count in ranked(nmos) if net != BODY_NET]

    # kit cells stand outside the island, their NMOS on the substrate
    failures += [f"{count} kit NMOS {'body' if count == 1 else 'bodies'} on {net}"
                 for net, count in ranked(kit) if net != KIT_BODY]

    # A net that carries VBN and any other label fails, not only VBN|VSS,
    # because a join to VSS_SUB or VDD opens the island just as well.
    for net in sorted(subckt.nets()):
        parts = labels(net)
        if BODY_NET in parts and len(set(parts)) > 1:
            others = [part for part in dict.fromkeys(parts) if part != BODY_NET]
            failures.append(f"net {net} joins {BODY_NET} and {', '.join(others)}")
    return Bodies(nmos, pmos, kit, failures + unknown)


# -----------------------------------------------------------------------------
#  Kit DRC and LVS
# -----------------------------------------------------------------------------

def kit_scripts():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IsolationError("PDK_ROOT is not set")
    tech = Path(root) / KIT / "libs.tech" / "klayout" / "tech"
    scripts = {"drc": tech / "drc" / "run_drc.py", "lvs": tech / "lvs" / "run_lvs.py"}
    for script in scripts.values():
        if not script.is_file():
            raise IsolationError(f"{script}: kit script not found")
    return scripts


def kit_python():
    name = os.environ.get("PYTHON_EXE") or "python3"
    found = shutil.which(name)
    if found is None:
        raise IsolationError(f"Python for the kit scripts not found ({name})")
    return found


def run_tool(command, folder, console):
    """Run one kit script on one thread in its folder; return exit and seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": KIT}
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, encoding="utf-8",
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise IsolationError(f"cannot start {command[0]}: {error}") from error

    # The kit scripts start KLayout through a shell, so the whole session
    # is killed on a time-out, not only the Python that was started.
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        (folder / console).write_text(output)
        raise IsolationError(f"{Path(command[1]).name} still running after {TIMEOUT} s, stopped")
    (folder / console).write_text(output)
    return process.returncode, time.monotonic() - start


def _clear(folder, patterns):
    """Remove the results of an earlier run before the tool starts again.

    KLayout's logger appends to an existing log, so a log left behind could
    still hold an earlier run's verdict after a crash.
    """
    for pattern in patterns:
        for stale in folder.glob(pattern):
            stale.unlink()


def drc_counts(folder):
    """Violations by rule from the result databases in a DRC run folder."""
    databases = sorted(Path(folder).glob("*.lyrdb"))
    merged = [database for database in databases if database.name.endswith("_full.lyrdb")]
    if not databases:
        raise IsolationError(f"{folder}: kit DRC wrote no result database")
    counts = Counter()
    for database in merged or databases:
        try:
            root = ElementTree.parse(database).getroot()
        except (ElementTree.ParseError, OSError) as error:
            raise IsolationError(f"{database}: unreadable result database ({error})") from error
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise IsolationError(f"{database}: not a KLayout result database")
        for item in items.findall("item"):
            rule = (item.findtext("category") or "").replace("'", "").strip()
            if not rule:
                raise IsolationError(f"{database}: violation without a rule name")
            counts[rule] += 1
    return counts


def lvs_verdict(log):
    """True when the kit LVS log says the netlists match."""
    log = Path(log)
    if not log.is_file():
        raise IsolationError(f"{log}: kit LVS wrote no log")
    text = log.read_text(errors="replace")
    match, mismatch = MATCH in text, MISMATCH in text

    # One run writes one verdict, so a log with both is not one run's log.
    if match and mismatch:
        raise IsolationError(f"{log}: kit LVS log gives both verdicts")
    if not match and not mismatch:
        raise IsolationError(f"{log}: kit LVS log gives no verdict")
    return match


def ranked(counts):
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


# -----------------------------------------------------------------------------
#  Check and report
# -----------------------------------------------------------------------------

@dataclass
class Result:
    cell: str
    lines: list = field(default_factory=list)
    broken: list = field(default_factory=list)
    bodies: list = field(default_factory=list)
    lvs: list = field(default_factory=list)
    drc: list = field(default_factory=list)

    def failures(self):
        return self.broken + self.bodies + self.lvs + self.drc

    def verdict(self):
        failures = self.failures()
        if not failures:
            return f"isolation PASS {self.cell}"
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        return f"isolation FAIL {self.cell}: {failures[0]}{more}"

    def report(self):
        lines = list(self.lines)
        if self.failures():
            lines += ["", "Failures"] + [f"  {failure}" for failure in self.failures()]
        return "\n".join(lines + [self.verdict()]) + "\n"


def _drc_step(result, python, script, gds, cell, folder):
    _clear(folder, ["*.lyrdb", "*.log"])
    command = [python, str(script), f"--path={gds}", f"--topcell={cell}",
               f"--run_dir={folder}"] + DRC_FLAGS
    code, seconds = run_tool(command, folder, "run_drc.out")
    result.lines += ["", f"DRC     run_drc.py {' '.join(DRC_FLAGS)}, exit {code}, {seconds:.1f} s",
                     f"  {DENSITY}"]
    try:
        counts = drc_counts(folder)
    except IsolationError as error:
        result.broken.append(str(error))
        result.lines.append("  no result database read")
        if code != 0:
            result.broken.append(f"kit DRC exited {code}")
        return

    # run_drc.py exits 1 when it finds violations, so its exit alone
    # counts as a failure only with a clean database.
    total = sum(counts.values())
    result.lines.append(f"  violations  {total}")
    width = max((len(rule) for rule in counts), default=0)
    result.lines += [f"  {rule:<{width}}  {count}" for rule, count in ranked(counts)]
    if total:
        worst = ", ".join(f"{rule} {count}" for rule, count in ranked(counts))
        result.drc.append(f"{total} DRC violations ({worst})")
    elif code != 0:
        result.broken.append(f"kit DRC exited {code} with a clean database")


def _lvs_step(result, python, script, gds, cell, schematic, folder):
    stem = gds.name.split(".")[0]
    _clear(folder, ["*.log", "*.lvsdb", "*_extracted.cir"])
    command = [python, str(script), f"--layout={gds}", f"--netlist={schematic}",
               f"--topcell={cell}", f"--run_dir={folder}"] + LVS_FLAGS
    code, seconds = run_tool(command, folder, "run_lvs.out")
    result.lines += ["", f"LVS     run_lvs.py {' '.join(LVS_FLAGS)}, exit {code}, {seconds:.1f} s"]
    if code != 0:
        result.broken.append(f"kit LVS exited {code}")
    try:
        match = lvs_verdict(folder / f"{stem}.log")
    except IsolationError as error:
        result.broken.append(str(error))
        result.lines.append("  no verdict")
        return
    result.lines.append(f"  {'netlists match' if match else 'netlists do not match'}")
    if not match:
        result.lvs.append("kit LVS netlists do not match")


def _body_step(result, netlist, cell):
    result.lines += ["", f"Bodies  {netlist.name}"]
    try:
        bodies = body_check(read_netlist(netlist, cell))
    except NetlistError as error:
        result.lines.append("  not read")
        result.bodies.append(str(error))
        return
    for kind, counts in (("NMOS", bodies.nmos), ("PMOS", bodies.pmos),
                         ("kit NMOS", bodies.kit)):
        nets = ", ".join(f"{net} {count}" for net, count in ranked(counts)) or "none"
        result.lines.append(f"  {kind:<8}  {sum(counts.values()):>4}  {nets}")
    result.bodies += bodies.failures


def cdl_subckts(text, source):
    """Body lines of each subcircuit of a CDL text, with its ports."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source}:{number}"
        if words[0].startswith("+"):
            raise NetlistError(f"{where}: continued line in a schematic to inline")
        if words[0].upper() == ".SUBCKT":
            if current:
                raise NetlistError(f"{where}: .SUBCKT inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = (words[1], words[2:], [])
        elif words[0].upper() == ".ENDS":
            if not current:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    if current:
        raise NetlistError(f"{source}: subcircuit {current[0]} has no .ENDS")
    return found


def inline(text, cells, source):
    """The CDL text with every instance of cells replaced by the cell's devices.

    A device keeps its parameters and takes the instance's name ahead of its
    own, and a net inside the cell does too."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            out.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets or nets[-1] not in cells:
            out.append(line)
            continue
        ports, body = cells[nets[-1]]
        if len(nets) - 1 != len(ports):
            raise NetlistError(f"{source}: instance {words[0]} gives {len(nets) - 1} nets to the "
                               f"{len(ports)} ports of {nets[-1]}")
        prefix = words[0][1:]
        wiring = dict(zip(ports, nets[:-1]))
        for device in body:
            out.append(inlined_device(device, prefix, wiring, nets[-1], source))
    return "\n".join(out) + "\n"


def inlined_device(device, prefix, wiring, cell, source):
    """One MOSFET or poly resistor line of a cell, written into the top.

    The cells call rppd as a subcircuit (X), as ngspice's model is one, and
    the kit deck reads a poly resistor only as an R element with its body
    net ahead of the model (R1 A B SUB rppd w=... l=...)."""
    def net(name):
        return wiring.get(name, f"{prefix}_{name}")

    if device[0][0] in "Mm":
        terminals = [net(name) for name in device[1:5]]
        return " ".join([f"M{prefix}_{device[0][1:]}", *terminals, *device[5:]])
    nets = [word for word in device[1:] if "=" not in word]
    if device[0][0] in "Xx" and len(nets) == 4 and nets[3] in RES_MODELS \
            and device[1:5] == nets:
        terminals = [net(name) for name in nets[:3]]
        return " ".join([f"R{prefix}_{device[0][1:]}", *terminals, nets[3], *device[5:]])
    raise NetlistError(f"{source}: {cell} holds '{' '.join(device)}', which cannot be inlined")


def joined_schematic(schematic, includes, out, inlined=()):
    """The schematic with the subcircuits it instantiates, as one CDL file.

    The cells of inlined are written into the top circuit device by device,
    because their nets join only at the level above, such as the two VSS
    rails and the two p-well halves of a cell that uses both halves."""
    if not includes and not inlined:
        return schematic
    out.mkdir(parents=True, exist_ok=True)
    joined = out / f"{schematic.stem}.joined.cdl"
    text = schematic.read_text()
    if inlined:
        cells = {}
        for path in inlined:
            cells.update(cdl_subckts(path.read_text(), str(path)))
        text = inline(text, cells, str(schematic))
    parts = [path.read_text() for path in includes] + [text]
    joined.write_text("\n".join(parts))
    return joined


def check(gds, cell, schematic, out, includes=(), inlined=()):
    """Run kit DRC, kit LVS and the body check; return the result."""
    gds, schematic, out = Path(gds).resolve(), Path(schematic).resolve(), Path(out).resolve()
    includes = [Path(path).resolve() for path in includes]
    inlined = [Path(path).resolve() for path in inlined]
    result = Result(cell)
    result.lines += [f"isolation check of {cell}",
                     f"  layout     {gds}",
                     f"  schematic  {schematic}"]
    result.lines += [f"  include    {path}" for path in includes]
    result.lines += [f"  inline     {path}" for path in inlined]
    result.lines += [f"  folder     {out}"]

    # inputs and tools
    for path, what in [(gds, "layout"), (schematic, "schematic")] + \
            [(path, "included schematic") for path in includes] + \
            [(path, "inlined schematic") for path in inlined]:
        if not path.is_file():
            result.broken.append(f"{what} {path} not found")
    try:
        python, scripts = kit_python(), kit_scripts()
    except IsolationError as error:
        result.broken.append(str(error))
    if result.broken:
        return result
    try:
        schematic = joined_schematic(schematic, includes, out, inlined)
    except NetlistError as error:
        result.broken.append(str(error))
        return result

    # kit DRC, kit LVS, bodies
    try:
        _drc_step(result, python, scripts["drc"], gds, cell, out / "drc")
    except IsolationError as error:
        result.broken.append(str(error))
    try:
        _lvs_step(result, python, scripts["lvs"], gds, cell, schematic, out / "lvs")
    except IsolationError as error:
        result.broken.append(str(error))
        return result
    _body_step(result, out / "lvs" / f"{gds.name.split('.')[0]}_extracted.cir", cell)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icvara.isolation",
                                     description="Check the p-well island of an icvara array "
                                                 "with the kit's KLayout DRC and LVS.")
    parser.add_argument("--gds", required=True, help="layout, e.g. build/gds/CELL.gds")
    parser.add_argument("--cell", required=True, help="top cell of the layout")
    parser.add_argument("--schematic", required=True, help="CDL schematic of the top cell")
    parser.add_argument("--out", required=True, help="run folder, e.g. build/isolation/CELL")
    parser.add_argument("--include", action="append", default=[],
                        help="CDL of subcircuits that the schematic instantiates (repeatable)")
    parser.add_argument("--inline", action="append", default=[],
                        help="CDL of cells whose instances are written into the top circuit "
                             "device by device (repeatable)")
    args = parser.parse_args(argv)

    result = check(args.gds, args.cell, args.schematic, args.out, args.include, args.inline)
    report = result.report()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(report)
    print(report, end="")
    return 1 if result.failures() else 0


if __name__ == "__main__":
    sys.exit(main())
