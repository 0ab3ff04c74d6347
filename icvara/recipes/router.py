# =============================================================================
#  router.py : maze router on poly, Metal1 and Metal2 with rip-up
# =============================================================================
"""Routes nets on a grid (x a quarter of the contact pitch, y 0.07 um).  Each
step is tested against the shapes already drawn with the kit spacing of its
layer.  A connection that finds no clean path is searched again through the
other nets' wires at a penalty, those nets are ripped up and queued again."""

import heapq
import math
from dataclasses import dataclass, field

from ..magic import LayoutError
from .columns import DIFFUSION, Shape, bins, distance, rule, snap

X_STEP = 0.255
Y_STEP = 0.07

HALF = {"poly": 0.065, "m1": 0.08, "m2": 0.10}

# cost of a 0.1 um step across and along: Metal1 prefers vertical runs and
# Metal2 horizontal ones
COST = {"poly": (3.0, 3.0), "m1": (2.0, 1.0), "m2": (1.0, 2.5)}
VIA_COST = 5.0
PC_COST = 6.0
RIP_COST = 60.0
CUTS = ("pc", "ndc", "pdc")
BIN = 0.6
MARGIN = 1.2     # search window around a connection's ends
GREED = 1.5      # weight of the distance estimate, above one for speed


class RouteError(LayoutError):
    def __init__(self, message, net):
        super().__init__(message)
        self.net = net


@dataclass
class Router:
    layout: object
    x_range: tuple
    y_range: tuple
    m2_bands: list
    poly_bands: list
    fixed: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)
    trees: dict = field(default_factory=dict)
    moved: dict = field(default_factory=dict)
    joined: tuple = ()

    def __post_init__(self):
        for shape in self.layout.shapes:
            for key in bins(shape.box, BIN, 0):
                self.fixed.setdefault(key, []).append(shape)
        self.routed = {}
        self.cache = {}
        self.space = {"poly": rule("Gat.b"), "m1": rule("M1.b"), "m2": rule("M2.b"),
                      "via1": rule("V1.b"), "pc": rule("Cnt.b")}

    # -------------------------------------------------------------------------
    #  spacing

    def _near(self, table, box):
        seen = set()
        for key in bins(box, BIN):
            for shape in table.get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape

    def _conflict(self, layer, box, net, shape):
        same = shape.layer == layer or (layer in CUTS and shape.layer in CUTS)
        if same:
            if shape.net == net or (net and shape.net in self.joined):
                return False
            return distance(box, shape.box) < self.space[layer] - 1e-6
        if layer in ("poly", "pc") and shape.layer in DIFFUSION:
            gap = rule("Gat.d") if layer == "poly" else rule("Cnt.e")
            return distance(box, shape.box) < gap - 1e-6
        return False

    def _fixed_nets(self, layer, box):
        """Nets of the fixed shapes that box on layer comes too close to,
        with None standing for Activ that no net may come near."""
        key = (layer, box)
        if key not in self.cache:
            found = set()
            for shape in self._near(self.fixed, box):
                if self._conflict(layer, box, "", shape):
                    found.add(None if shape.layer in DIFFUSION else shape.net)
            self.cache[key] = found
        return self.cache[key]

    def blocked(self, layer, box, net):
        """True in the first place when box breaks a rule against a fixed
        shape; the routed nets it comes too close to in the second."""
        for other in self._fixed_nets(layer, box):
            if other is None or (other != net and other not in self.joined):
                return True, set()
        hit = set()
        for shape in self._near(self.routed, box):
            if shape.net not in hit and self._conflict(layer, box, net, shape):
                hit.add(shape.net)
        return False, hit

    # -------------------------------------------------------------------------
    #  grid

    def xy(self, node):
        _, i, j = node
        return round(self.x_range[0] + i * X_STEP, 6), round(self.y_range[0] + j * Y_STEP, 6)

    def inside(self, node):
        layer = node[0]
        x, y = self.xy(node)
        if not (self.x_range[0] - 1e-9 <= x <= self.x_range[1] + 1e-9
                and self.y_range[0] - 1e-9 <= y <= self.y_range[1] + 1e-9):
            return False
        bands = {"m2": self.m2_bands, "poly": self.poly_bands}.get(layer)
        return bands is None or any(low - 1e-9 <= y <= high + 1e-9 for low, high in bands)

    def segment(self, layer, a, b):
        (xa, ya), (xb, yb) = self.xy(a), self.xy(b)
        h = HALF[layer]
        return (min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    @staticmethod
    def via_boxes(x, y):
        cut = rule("V1.a") / 2
        reach = cut + rule("V1.c1")
        side = cut + 0.01
        return {"via1": (x - cut - 0.005, y - cut - 0.005, x + cut + 0.005, y + cut + 0.005),
                "m1": (x - side, y - reach, x + side, y + reach),
                "m2": (x - reach, y - side, x + reach, y + side)}

    @staticmethod
    def pc_boxes(x, y):
        half = rule("Cnt.a") / 2
        enclosure = rule("Cnt.d")
        cap = rule("M1.c1")
        return {"pc": (x - half, y - half, x + half, y + half),
                "poly": (x - half - enclosure, y - half - enclosure, x + half + enclosure,
                         y + half + enclosure),
                "m1": (x - half, y - half - cap, x + half, y + half + cap)}

    def _boxes(self, a, b):
        x, y = self.xy(a)
        if a[0] == b[0]:
            return {a[0]: self.segment(a[0], a, b)}
        if {a[0], b[0]} == {"m1", "m2"}:
            return self.via_boxes(x, y)
        return self.pc_boxes(x, y)

    def steps(self, node, net, soft):
        layer, i, j = node
        moves = [((layer, i + di, j + dj), COST[layer][0 if di else 1]
                  * (X_STEP if di else Y_STEP) / 0.1)
                 for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        if layer in ("m1", "m2"):
            moves.append((("m2" if layer == "m1" else "m1", i, j), VIA_COST))
        if layer in ("m1", "poly"):
            moves.append((("poly" if layer == "m1" else "m1", i, j), PC_COST))
        for other, cost in moves:
            if not self.inside(other):
                continue
            hit = set()
            for layer_name, box in self._boxes(node, other).items():
                stop, nets = self.blocked(layer_name, box, net)
                if stop:
                    break
                hit |= nets
            else:
                if hit and not soft:
                    continue
                yield other, cost + sum(RIP_COST * (1 + self.moved.get(n, 0)) ** 2 for n in hit)

    # -------------------------------------------------------------------------

    def starts(self, net, layer, box):
        """Grid nodes on layer whose wire lies inside box."""
        h = HALF[layer]
        i1 = math.ceil((box[0] + h - self.x_range[0]) / X_STEP - 1e-6)
        i2 = math.floor((box[2] - h - self.x_range[0]) / X_STEP + 1e-6)
        j1 = math.ceil((box[1] + h - self.y_range[0]) / Y_STEP - 1e-6)
        j2 = math.floor((box[3] - h - self.y_range[0]) / Y_STEP + 1e-6)
        return [(layer, i, j) for i in range(i1, i2 + 1) for j in range(j1, j2 + 1)
                if self.inside((layer, i, j))]

    def route_all(self, terminals, order, passes=400):
        """Route every net of order; terminals maps a net to its lists of
        start nodes.  Returns the nets in the order they were last routed."""
        queue = list(order)
        done = []
        count = 0
        while queue:
            count += 1
            if count > passes:
                raise RouteError(f"{self.layout.cell}: routing did not settle after {passes} "
                                 f"nets; still open: {' '.join(queue)}", queue[0])
            net = queue.pop(0)
            victims = self.route(net, terminals[net], soft=True)
            for victim in victims:
                self.rip(victim)
                done.remove(victim)
                queue.append(victim)
            done.append(net)
        return done

    def rip(self, net):
        self.moved[net] = self.moved.get(net, 0) + 1
        for shape in self.wires.pop(net, []):
            for key in bins(shape.box, BIN, 0):
                self.routed[key].remove(shape)
        self.trees.pop(net, None)

    def route(self, net, terminals, soft=False, joined=(), limit=400000):
        """Join terminals, each a list of start nodes, into one tree; joined
        names other nets that the route may touch.  Returns the routed nets
        that a soft route went through."""
        self.joined = tuple(joined)
        victims = set()
        try:
            tree = set(terminals[0])
            for index, target in enumerate(terminals[1:], 1):
                goal = set(target)
                if not tree or not goal:
                    raise RouteError(f"{self.layout.cell}: {net} has a terminal off the grid",
                                     net)
                if goal & tree:
                    tree |= goal
                    continue
                path = self._search(net, tree, goal, limit, soft)
                if path is None:
                    raise RouteError(f"{self.layout.cell}: no route for {net} to terminal "
                                     f"{index} near {self.xy(next(iter(goal)))}", net)
                hit = self._hits(net, path)
                for victim in hit:
                    self.rip(victim)
                victims |= hit
                self._commit(net, path)
                tree |= set(path) | goal
            self.trees[net] = tree
        finally:
            self.joined = ()
        return victims

    def _hits(self, net, path):
        hit = set()
        for a, b in zip(path, path[1:]):
            for layer, box in self._boxes(a, b).items():
                hit |= self.blocked(layer, box, net)[1]
        return hit

    def _search(self, net, sources, goal, limit, soft):
        goal_xy = [self.xy(n) for n in goal]
        points = goal_xy + [self.xy(n) for n in sources]
        window = (min(p[0] for p in points) - MARGIN, min(p[1] for p in points) - MARGIN,
                  max(p[0] for p in points) + MARGIN, max(p[1] for p in points) + MARGIN)

        def estimate(node):
            x, y = self.xy(node)
            return GREED * min(abs(x - gx) * 10 + abs(y - gy) * 10 for gx, gy in goal_xy)

        heap = [(estimate(n), 0.0, n) for n in sources]
        heapq.heapify(heap)
        best = {n: 0.0 for n in sources}
        back = {}
        count = 0
        while heap:
            _, cost, node = heapq.heappop(heap)
            if node in goal:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            if cost > best.get(node, 1e18):
                continue
            count += 1
            if count > limit:
                return None
            for other, step in self.steps(node, net, soft):
                x, y = self.xy(other)
                if not (window[0] <= x <= window[2] and window[1] <= y <= window[3]):
                    continue
                total = cost + step
                if total < best.get(other, 1e18) - 1e-9:
                    best[other] = total
                    back[other] = node
                    heapq.heappush(heap, (total + estimate(other), total, other))
        return None

    def _commit(self, net, path):
        for a, b in zip(path, path[1:]):
            for layer, box in self._boxes(a, b).items():
                shape = Shape(layer, tuple(snap(v) for v in box), net)
                self.wires.setdefault(net, []).append(shape)
                for key in bins(shape.box, BIN, 0):
                    self.routed.setdefault(key, []).append(shape)

    def finish(self):
        """Every routed wire into the layout."""
        for net in sorted(self.wires):
            for shape in self.wires[net]:
                self.layout.add(shape.layer, shape.box, shape.net)
