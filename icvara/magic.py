# =============================================================================
#  magic.py : writer of Magic 8.3 layout scripts
# =============================================================================
"""A recipe draws into a ``CellScript``; ``render`` gives the Tcl that Magic
runs in batch (magic -dnull -noconsole) to write the cell's GDS and LEF."""

from dataclasses import dataclass, field

from .template import GRID

PIN_USES = {"signal", "power", "ground"}
PIN_CLASSES = {"input", "output", "inout"}

# DEF orientation to Magic's getcell orientation, and those that mirror x or y
ORIENTATIONS = {"R0": "0", "MY": "h", "MX": "v", "R180": "180"}
MIRROR_X = ("MY", "R180")
MIRROR_Y = ("MX", "R180")

PROCEDURES = """\
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 class use} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

proc text {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}
"""


class LayoutError(ValueError):
    pass


def _um(value):
    snapped = round(value / GRID) * GRID
    if abs(snapped - value) > 1e-6:
        raise LayoutError(f"coordinate {value} is off the {GRID} um grid")
    return f"{snapped:.3f}"


@dataclass
class CellScript:
    cell: str
    generator: str
    title: str
    width: float
    height: float
    lef_class: str = "CORE"
    site: str = "icvara_dh"
    symmetry: str = "X Y"
    boundary: bool = True
    sources: list = field(default_factory=list)
    mask_hints: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)

    def group(self, title):
        self.groups.append((title, []))

    def _line(self, *words):
        if not self.groups:
            raise LayoutError("draw into a group")
        self.groups[-1][1].append(words)

    def rect(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"empty {layer} rectangle ({x1}, {y1}) ({x2}, {y2})")
        self._line("rect", layer, _um(x1), _um(y1), _um(x2), _um(y2))

    def pin(self, name, layer, x1, y1, x2, y2, direction="inout", use="signal"):
        if direction not in PIN_CLASSES or use not in PIN_USES:
            raise LayoutError(f"pin {name}: unknown class {direction} or use {use}")
        known = self.ports.setdefault(name, (direction, use))
        if known != (direction, use):
            raise LayoutError(f"pin {name} drawn as {direction} {use} and as {known[0]} {known[1]}")
        self._line("pin", name, layer, _um(x1), _um(y1), _um(x2), _um(y2), direction, use)

    def text(self, name, layer, x1, y1, x2, y2):
        self._line("text", name, layer, _um(x1), _um(y1), _um(x2), _um(y2))

    def place(self, cell, orient, x, y, width, height):
        """Instance of a built cell whose placed boundary has its lower left at (x, y)."""
        if orient not in ORIENTATIONS:
            raise LayoutError(f"{cell}: unknown orientation {orient}")
        child_x = width if orient in MIRROR_X else 0
        child_y = height if orient in MIRROR_Y else 0
        if cell not in self.sources:
            self.sources.append(cell)
        self._line("getcell", cell, ORIENTATIONS[orient], "child", _um(child_x), _um(child_y),
                   "parent", _um(x), _um(y))

    def hint(self, layer, x1, y1, x2, y2):
        """Extra mask area that Magic's GDS writer adds to a layer."""
        self.mask_hints.setdefault(layer, []).append((x1, y1, x2, y2))

    def render(self, outdir="build"):
        head = [
            "# " + "=" * 77,
            f"#  {self.cell}.tcl : {self.title}",
            "# " + "=" * 77,
            f"# Written by {self.generator} (python -m icvara.build); edit the recipe,",
            "# not this file.  Run from the project root:",
            f"#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/"
            f"ihp-sg13g2.magicrc {self.cell}.tcl",
            "",
            PROCEDURES,
            "drc off",
        ]
        if self.sources:
            # subcells come in as their built GDS, written back unchanged
            head += ["gds readonly true"]
            head += [f"gds read {outdir}/gds/{cell}.gds" for cell in self.sources]
        head += [f"load {self.cell} -silent", ""]
        if self.boundary:
            head.append(f"property FIXED_BBOX  \"0 0 {_um(self.width)} {_um(self.height)}\"")
        head.append(f"property LEFclass    \"{self.lef_class}\"")
        if self.site:
            head.append(f"property LEFsite     \"{self.site}\"")
        if self.symmetry:
            head.append(f"property LEFsymmetry \"{self.symmetry}\"")
        for layer, boxes in sorted(self.mask_hints.items()):
            coords = " ".join(_um(v) for box in boxes for v in box)
            head.append(f"property MASKHINTS_{layer} \"{coords}\"")

        body = []
        for title, lines in self.groups:
            body += ["", f"# {title}"]
            widths = {}
            for words in lines:
                known = widths.setdefault(words[0], [0] * len(words))
                widths[words[0]] = [max(w, len(word)) for w, word in zip(known, words)]
            for words in lines:
                cells = []
                for i, word in enumerate(words):
                    width = widths[words[0]][i]
                    numeric = "." in word and (word[0].isdigit() or word[0] == "-")
                    cells.append(word.rjust(width) if numeric else word.ljust(max(width, 4)))
                body.append(" ".join(cells).rstrip())

        tail = [
            "",
            "# views",
            "select top cell",
            f"gds write {outdir}/gds/{self.cell}.gds",
            f"lef write {outdir}/lef/{self.cell}.lef -pinonly",
            "quit -noprompt",
        ]
        return "\n".join(head + body + tail) + "\n"
