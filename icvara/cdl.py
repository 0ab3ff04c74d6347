# =============================================================================
#  cdl.py : reader for the cells' hand-written CDL schematics
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([munpf]?)$", re.IGNORECASE)
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RES_MODELS = {"rppd"}


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    def um(self, key):
        return round(self.params[key] * 1e6, 6)


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise CdlError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text, source="<cdl>", error=None):
    """(line number, text) pairs with '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise (error or CdlError)(f"{source}:{number}: continuation with nothing "
                                          f"to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text, source="<cdl>"):
    """Return every subcircuit of a CDL text, by name."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        upper = line.upper()
        if not line or (line.startswith("*") and not upper.startswith("*.PININFO")):
            continue
        if upper.startswith(".SUBCKT"):
            if current:
                raise CdlError(f"{where}: .SUBCKT inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:])
        elif upper.startswith(".ENDS"):
            if not current:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif upper.startswith("*.PININFO"):
            if not current:
                raise CdlError(f"{where}: PININFO outside a subcircuit")
            for item in line.split()[1:]:
                name, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise CdlError(f"{where}: PININFO item '{item}' has no I, O or B direction")
                current.pininfo[name] = direction
        elif line[0] in "Mm":
            if not current:
                raise CdlError(f"{where}: device outside a subcircuit")
            words = line.split()
            nets = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): value(v, where)
                      for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
            if len(nets) != 5 or nets[4] not in MOS_MODELS:
                raise CdlError(f"{where}: MOSFET needs four nets and one of "
                               f"{sorted(MOS_MODELS)}, got '{line}'")
            for key in ("w", "l"):
                if key not in params:
                    raise CdlError(f"{where}: MOSFET {words[0]} has no {key}=")
            current.devices.append(Device(words[0], nets[:4], nets[4], params))
        elif line[0] in "Xx":
            if not current:
                raise CdlError(f"{where}: device outside a subcircuit")
            words = line.split()
            nets = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): value(v, where)
                      for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
            if len(nets) != 4 or nets[3] not in RES_MODELS:
                raise CdlError(f"{where}: resistor needs two ends, a body net and one of "
                               f"{sorted(RES_MODELS)}, got '{line}'")
            for key in ("w", "l"):
                if key not in params:
                    raise CdlError(f"{where}: resistor {words[0]} has no {key}=")
            current.devices.append(Device(words[0], nets[:3], nets[3], params))
        elif line.startswith("."):
            continue
        else:
            raise CdlError(f"{where}: cannot read '{line}'")
    if current:
        raise CdlError(f"{source}: subcircuit {current.name} has no .ENDS")
    return subckts


def read(path, cell):
    """Read one cell's subcircuit from its CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: schematic of {cell} not found")
    subckts = parse(path.read_text(), str(path))
    if cell not in subckts:
        raise CdlError(f"{path}: no subcircuit {cell}")
    subckt = subckts[cell]
    missing = [p for p in subckt.ports if p not in subckt.pininfo]
    if missing:
        raise CdlError(f"{path}: PININFO of {cell} lacks {' '.join(missing)}")
    return subckt
