# =============================================================================
#  columns.py : diffusion rows as columns, nets on every shape
# =============================================================================
"""A diffusion row is a sequence of columns (contact, gate, shared diffusion
and break) whose widths come from the kit rules.  Every shape carries its
net, so ``Layout.check`` finds shorts, opens and spacing errors before Magic
runs."""

import math
from dataclasses import dataclass, field

from ..magic import LayoutError
from ..template import RULES, snap

def rule(name):
    return RULES[name].value


# -----------------------------------------------------------------------------
#  Columns
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Contact:
    net: str


@dataclass(frozen=True)
class Gate:
    device: str
    net: str


@dataclass(frozen=True)
class Diffusion:
    net: str
    width: float = 0.0


@dataclass(frozen=True)
class Break:
    width: float = 0.0


def spacing(left, right):
    """Space between two neighbouring columns of a row."""
    kinds = (type(left), type(right))
    if Break in kinds:
        return 0.0
    if Contact in kinds and Gate in kinds:
        return rule("Cnt.f")
    if kinds == (Contact, Contact):
        return rule("Cnt.b")
    return 0.0


def width(column, schematic=None):
    if isinstance(column, Contact):
        return rule("Cnt.a")
    if isinstance(column, Gate):
        if schematic is None:
            raise LayoutError(f"gate {column.device} needs the schematic for its length")
        return device(schematic, column.device).um("l")
    if isinstance(column, Diffusion):
        return max(column.width, rule("Gat.b"))
    return max(column.width, rule("Act.b") + 2 * rule("Cnt.c"))


def device(schematic, name):
    for found in schematic.devices:
        if found.name == name:
            return found
    raise LayoutError(f"{schematic.name}: {name} is not in the schematic")


# -----------------------------------------------------------------------------
#  Shapes
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    layer: str
    box: tuple
    net: str


DIFFUSION = ("ndiff", "pdiff")
CONTACTS  = ("ndc", "pdc", "pc")

# same layer, different nets
SPACE = {
    "poly":  "Gat.b",
    "m1":    "M1.b",
    "m2":    "M2.b",
    "ndc":   "Cnt.b",
    "pdc":   "Cnt.b",
    "pc":    "Cnt.b",
    "via1":  "V1.b",
    "ndiff": "Act.b",
    "pdiff": "Act.b",
}

# layers that touch join, and contacts and vias join the layers they land on
JOINS = {
    ("poly", "poly"), ("m1", "m1"), ("m2", "m2"),
    ("pc", "poly"), ("pc", "m1"), ("ndc", "m1"), ("pdc", "m1"),
    ("via1", "m1"), ("via1", "m2"),
}


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def bins(box, size=0.5, grow=0.3):
    """Keys of the square bins of size that box, grown by grow, touches."""
    for i in range(math.floor((box[0] - grow) / size), math.floor((box[2] + grow) / size) + 1):
        for j in range(math.floor((box[1] - grow) / size), math.floor((box[3] + grow) / size) + 1):
            yield i, j


def overlaps(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 \
        and b[1] <= a[3] + 1e-9


# -----------------------------------------------------------------------------
#  Rows
# -----------------------------------------------------------------------------

@dataclass
class Row:
    """Columns of one diffusion row from x to the right.  kind is n or p,
    edge the y of the Activ edge that every device starts from, and sign
    +1 when devices grow upward from it."""
    kind: str
    edge: float
    sign: int
    x: float
    columns: list
    room: float
    rail: str
    rail_edge: float
    places: list = field(default_factory=list)

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"

    def span(self, w):
        far = self.edge + self.sign * w
        return (min(self.edge, far), max(self.edge, far))

    def place(self, schematic):
        """x span of every column, from the rules; returns it as a list."""
        x = self.x
        self.places = []
        previous = None
        for column in self.columns:
            if previous is not None:
                x += spacing(previous, column)
            self.places.append((snap(x), snap(x + width(column, schematic))))
            x += width(column, schematic)
            previous = column
        return self.places

    def centre(self, index):
        x1, x2 = self.places[index]
        return round((x1 + x2) / 2, 6)

    def segments(self):
        """Index lists of the columns between breaks."""
        runs, run = [], []
        for index, column in enumerate(self.columns):
            if isinstance(column, Break):
                if run:
                    runs.append(run)
                run = []
            else:
                run.append(index)
        if run:
            runs.append(run)
        return runs


def nets_beside(row, index):
    """Diffusion nets on the left and right of a gate, None where a gate has
    no contact or shared diffusion next to it."""
    found = []
    for other in (index - 1, index + 1):
        column = row.columns[other] if 0 <= other < len(row.columns) else None
        found.append(column.net if isinstance(column, (Contact, Diffusion)) else None)
    return found


def check_row(cell, row, schematic, aliases=None):
    """The row's devices against the schematic: model, width, gate net and
    the diffusion nets on either side.  aliases names the schematic net of a
    layout net that the layout keeps apart."""
    aliases = aliases or {}
    seen = set()
    for index, column in enumerate(row.columns):
        if not isinstance(column, Gate):
            continue
        found = device(schematic, column.device)
        if column.device in seen:
            raise LayoutError(f"{cell}: {column.device} is drawn twice")
        seen.add(column.device)
        if found.model != row.model:
            raise LayoutError(f"{cell}: {column.device} is {found.model}, drawn in an "
                              f"{row.kind} row")
        if found.um("w") > row.room + 1e-9:
            raise LayoutError(f"{cell}: {column.device} w = {found.um('w')} um exceeds the "
                              f"template row of {row.room} um")
        if found.nets[1] != column.net:
            raise LayoutError(f"{cell}: {column.device} gate drawn on {column.net}, the "
                              f"schematic has {found.nets[1]}")
        sides = [aliases.get(net, net) for net in nets_beside(row, index)]
        if None in sides or sorted(sides) != sorted((found.nets[0], found.nets[2])):
            raise LayoutError(f"{cell}: {column.device} drawn between {sides[0]} and "
                              f"{sides[1]}, the schematic has {found.nets[0]} and "
                              f"{found.nets[2]}")
    for index, column in enumerate(row.columns):
        if isinstance(column, (Contact, Diffusion)):
            neighbours = [row.columns[i] for i in (index - 1, index + 1)
                          if 0 <= i < len(row.columns)]
            if isinstance(column, Diffusion) and not all(isinstance(n, Gate)
                                                         for n in neighbours):
                raise LayoutError(f"{cell}: shared diffusion on {column.net} must lie "
                                  f"between two gates")
    for run in row.segments():
        ends = (row.columns[run[0]], row.columns[run[-1]])
        if not all(isinstance(end, Contact) for end in ends):
            raise LayoutError(f"{cell}: a diffusion run must start and end on a contact")
    return seen


def contact_span(span, clip=None):
    """Metal1 and contact extent over a device span: as many cuts as fit
    with their Metal1 end caps inside the Activ enclosure, centred.  Where a
    clip leaves no room for that, the end caps may reach into the enclosure,
    because Cnt.c binds the cut and not the metal."""
    pitch = rule("Cnt.a") + rule("Cnt.b")
    cap = rule("M1.c1")
    for reach in (0.0, cap):
        low = span[0] + rule("Cnt.c") - reach
        high = span[1] - rule("Cnt.c") + reach
        if clip is not None:
            low, high = max(low, clip[0]), min(high, clip[1])
        cuts = int((high - low - 2 * cap + rule("Cnt.b")) / pitch + 1e-9)
        if cuts >= 1:
            length = cuts * pitch - rule("Cnt.b") + 2 * cap
            bottom = snap(snap((low + high) / 2) - length / 2)
            return bottom, snap(bottom + length)
    raise LayoutError(f"no contact fits between {low:.3f} and {high:.3f} um")


def draw_row(layout, row, schematic):
    """Activ, gates and contacts of a placed row, with their nets."""
    diff = "ndiff" if row.kind == "n" else "pdiff"
    cont = "ndc" if row.kind == "n" else "pdc"
    cap = rule("Gat.c")
    enclosure = rule("Cnt.c")
    gates = {}
    for number, run in enumerate(row.segments()):
        tag = f"{diff}:{row.edge}:{row.x}:{number}"
        for index in run:
            column = row.columns[index]
            x1, x2 = row.places[index]
            if isinstance(column, Gate):
                w = device(schematic, column.device).um("w")
                y1, y2 = row.span(w)
                left = row.places[index - 1][0]
                right = row.places[index + 1][1]
                layout.add(diff, (left, y1, right, y2), tag)
                layout.add("poly", (x1, y1 - cap, x2, y2 + cap), column.net)
                gates[column.device] = (x1, y1, x2, y2)
        for index in run:
            column = row.columns[index]
            if not isinstance(column, Contact):
                continue
            x1, x2 = row.places[index]
            widths = [device(schematic, row.columns[i].device).um("w")
                      for i in (index - 1, index + 1)
                      if i in run and isinstance(row.columns[i], Gate)]
            w = max(widths) if widths else row.room
            y1, y2 = row.span(w)
            left = x1 - enclosure if index == run[0] else x1
            right = x2 + enclosure if index == run[-1] else x2
            layout.add(diff, (left, y1, right, y2), tag)
            clip = None
            if column.net != row.rail:
                gap = rule("M1.b")
                clip = (row.rail_edge + gap, 99.0) if row.sign > 0 else (-99.0,
                                                                         row.rail_edge - gap)
            low, high = contact_span((y1, y2), clip)
            layout.add(cont, (x1, low, x2, high), column.net)
            layout.add("m1", (x1, low, x2, high), column.net)
            if column.net == row.rail:
                reach = (min(low, row.rail_edge), max(high, row.rail_edge))
                layout.add("m1", (x1, reach[0], x2, reach[1]), column.net)
    return gates


def n_row(template, half, x, columns, **options):
    t = template
    room = round(t.nmos_row[1] - t.nmos_row[0], 6)
    rail_edge = t.rail_width / 2
    if half == "lower":
        return Row("n", t.nmos_row[0], 1, x, columns, room, "VSS", rail_edge, **options)
    return Row("n", t.mirror(t.nmos_row[0]), -1, x, columns, room, "VSS",
               t.height - rail_edge, **options)


def p_row(template, half, x, columns, **options):
    t = template
    room = round(t.pmos_row[1] - t.pmos_row[0], 6)
    if half == "lower":
        return Row("p", t.pmos_row[1], -1, x, columns, room, "VDD",
                   t.mid - t.rail_width / 2, **options)
    return Row("p", t.mirror(t.pmos_row[1]), 1, x, columns, room, "VDD",
               t.mid + t.rail_width / 2, **options)


# -----------------------------------------------------------------------------
#  Layout with nets
# -----------------------------------------------------------------------------

@dataclass
class Layout:
    cell: str
    shapes: list = field(default_factory=list)

    def add(self, layer, box, net):
        x1, y1, x2, y2 = (snap(v) for v in box)
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.cell}: empty {layer} box {box} on {net}")
        self.shapes.append(Shape(layer, (x1, y1, x2, y2), net))

    def via1(self, net, x, y, vertical=True):
        """Via1 with Metal1 and Metal2 end caps along the wire's direction."""
        cut = rule("V1.a") / 2
        side = cut + 0.01
        reach = cut + rule("V1.c1")
        box = cut + 0.005
        self.add("via1", (x - box, y - box, x + box, y + box), net)
        for layer in ("m1", "m2"):
            if vertical:
                self.add(layer, (x - side, y - reach, x + side, y + reach), net)
            else:
                self.add(layer, (x - reach, y - side, x + reach, y + side), net)

    # -------------------------------------------------------------------------

    def check(self, aliases=None):
        """Problems: two nets closer than their rule or touching, a net in
        pieces, a pc too close to Activ.  aliases joins layout nets that are
        one net of the schematic."""
        aliases = aliases or {}

        def net(shape):
            return aliases.get(shape.net, shape.net)

        problems = []
        table = {}
        for index, shape in enumerate(self.shapes):
            for key in bins(shape.box):
                table.setdefault(key, []).append(index)

        def near(shape):
            found = set()
            for key in bins(shape.box):
                found.update(table.get(key, ()))
            return sorted(found)

        # spacing, contacts of every kind against each other
        for i, a in enumerate(self.shapes):
            for j in near(a):
                if j <= i:
                    continue
                b = self.shapes[j]
                same = a.layer == b.layer or (a.layer in CONTACTS and b.layer in CONTACTS)
                if same and a.layer in SPACE:
                    if net(a) == net(b) or (a.layer in DIFFUSION and a.net == b.net):
                        continue
                    limit = rule(SPACE[a.layer])
                    gap = distance(a.box, b.box)
                    if gap < limit - 1e-6:
                        what = "touch" if overlaps(a.box, b.box) else f"are {gap:.3f} um apart"
                        problems.append(f"{SPACE[a.layer]}: {a.layer} of {a.net} and "
                                        f"{b.layer} of {b.net} {what} at {a.box} and {b.box}")
                pair = {a.layer, b.layer}
                if "pc" in pair and pair & set(DIFFUSION):
                    if distance(a.box, b.box) < rule("Cnt.e") - 1e-6:
                        problems.append(f"Cnt.e: pc within {rule('Cnt.e')} um of Activ at "
                                        f"{a.box} and {b.box}")

        # every net in one piece
        conducting = [k for k, s in enumerate(self.shapes)
                      if s.layer not in DIFFUSION and not s.net.startswith("keep:")]
        parent = {k: k for k in conducting}

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for i in conducting:
            a = self.shapes[i]
            for j in near(a):
                if j <= i or j not in parent:
                    continue
                b = self.shapes[j]
                if ((a.layer, b.layer) in JOINS or (b.layer, a.layer) in JOINS) \
                        and overlaps(a.box, b.box) and net(a) == net(b):
                    parent[root(i)] = root(j)
        pieces = {}
        for k in conducting:
            pieces.setdefault(net(self.shapes[k]), {}).setdefault(root(k), self.shapes[k].box)
        for name, roots in sorted(pieces.items()):
            if len(roots) > 1:
                places = " ".join(str(box) for box in list(roots.values())[:4])
                problems.append(f"open: {name} is in {len(roots)} pieces, at {places}")
        return problems
