"""Grid maze router over the metals under the MIM, with mirrored routes for net pairs."""

import heapq
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kits import KitError
from ..kits import kit as lookup_kit
from .canvas import GRID, dbu


class RuleError(RuntimeError):
    """The kit's rule table can't be read."""


class RouteError(RuntimeError):
    """A net can't be routed; nothing is drawn."""


@dataclass(frozen=True)
class Metal:
    name: str
    width: float
    space: float
    wide_width: float     # a shape wider than this keeps wide_space
    wide_space: float
    area: float
    direction: str        # preferred, h or v


@dataclass(frozen=True)
class Cut:
    name: str
    size: float
    space: float
    enclosure: float      # metal past the cut on every side


@dataclass(frozen=True)
class Rules:
    kit: str
    metals: tuple         # bottom up
    cuts: tuple           # cuts[k] joins metals[k] and metals[k + 1]
    grid: float = GRID

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid

    @property
    def pad(self):
        """Width of every routed wire and via pad."""
        widest = max(cut.size + 2 * cut.enclosure for cut in self.cuts)
        return self.snap_up(max(widest, *(metal.width for metal in self.metals)))

    @property
    def pitch(self):
        needs = [self.pad + metal.space for metal in self.metals]
        needs += [cut.size + cut.space for cut in self.cuts]
        return self.snap_up(max(needs))

    def metal(self, name):
        for metal in self.metals:
            if metal.name == name:
                return metal
        raise RuleError(f"{self.kit} has no routing metal {name}")


# RULE TABLES
# Each routing layer names the keys of the kit's own rule values that give its numbers.
IHP_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
IHP_TABLE = {
    "metals": [
        ("metal1", "h", {"width": "M1_a", "space": "M1_b", "wide_width": "M1_e_w", "wide_space": "M1_e", "area": "M1_d"}),
        ("metal2", "v", {"width": "Mn_a", "space": "Mn_b", "wide_width": "Mn_e_w", "wide_space": "Mn_e", "area": "Mn_d"}),
        ("metal3", "h", {"width": "Mn_a", "space": "Mn_b", "wide_width": "Mn_e_w", "wide_space": "Mn_e", "area": "Mn_d"}),
        ("metal4", "v", {"width": "Mn_a", "space": "Mn_b", "wide_width": "Mn_e_w", "wide_space": "Mn_e", "area": "Mn_d"}),
    ],
    "cuts": [
        ("via1", {"size": "V1_a", "space": "V1_b", "enclosure": "V1_c1"}),
        ("via2", {"size": "Vn_a", "space": "Vn_b", "enclosure": "Vn_c1"}),
        ("via3", {"size": "Vn_a", "space": "Vn_b", "enclosure": "Vn_c1"}),
    ],
}


def rule_value(values, key, source):
    if key not in values:
        raise RuleError(f"{source}: no rule {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RuleError(f"{source}: rule {key} = {value!r} is not a positive length")
    return float(value)


def table_rules(kit_name, values, table, source):
    """Rules from a mapping of rule names to values, read through a layer table."""
    metals = tuple(Metal(name, direction=direction,
                         **{key: rule_value(values, rule, source) for key, rule in keys.items()})
                   for name, direction, keys in table["metals"])
    cuts = tuple(Cut(name, **{key: rule_value(values, rule, source) for key, rule in keys.items()})
                 for name, keys in table["cuts"])
    return Rules(kit_name, metals, cuts)


def ihp_values(path=None):
    """(drc_rules of the kit's KLayout deck, the file read)."""
    if path is None:
        try:
            path = lookup_kit("ihp-sg13g2").root() / IHP_DECK
        except KitError as error:
            raise RuleError(str(error)) from None
    path = Path(path)
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"can't read the rule table {path}: {error}") from None
    except (ValueError, KeyError, TypeError):
        raise RuleError(f"{path}: no drc_rules table in it") from None
    if not isinstance(values, dict):
        raise RuleError(f"{path}: drc_rules is not a table")
    return values, path


def ihp_rules(path=None):
    values, path = ihp_values(path)
    return table_rules("ihp-sg13g2", values, IHP_TABLE, path)


def rules(kit_name, path=None):
    if kit_name == "ihp-sg13g2":
        return ihp_rules(path)
    raise RuleError(f"the router has no rule table for kit {kit_name!r}")


# GEOMETRY

def _gap(a, b):
    """Euclidean distance between two boxes (left, bottom, right, top); 0 when they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@dataclass
class Pin:
    net: str
    layer: str
    x: float
    y: float
    node: int = -1


@dataclass
class PairResult:
    first: str
    second: str
    status: str           # mirrored, rerouted together, not mirrored
    crossings: int = 0    # nodes of both crossings of the axis, which are not mirrored
    note: str = ""

    def line(self):
        text = f"{self.first}/{self.second}: {self.status}"
        if self.crossings:
            text += f", {self.crossings} nodes of the two axis crossings off the mirror"
        return text + (f"; {self.note}" if self.note else "")


@dataclass
class Routing:
    shapes: list                      # (layer, box, net) of wires, pads and cuts
    nets: dict                        # net -> set of nodes
    pairs: list = field(default_factory=list)
    ripups: int = 0
    expanded: int = 0                 # search states taken off the queue, over every search
    grid: tuple = (0, 0, 0)           # columns, rows, layers


FREE, BLOCKED = -1, -2
VIA_COST = 3.0
WRONG_WAY = 3.0
LAYER_COST = {0: 4.0}    # the lowest metal is the devices' own
RIPUP_PENALTY = 40.0
HISTORY_COST = 5.0       # a node another net was taken up from, each time
APART_COST = 10.0        # a step beside a net the routed net should keep away from


class Router:
    """A grid over a box; nodes at a pitch that lets every pad of two nets sit on neighbouring nodes."""

    def __init__(self, rules, box, axis=None, max_ripups=40):
        self.rules = rules
        self.pitch = rules.pitch
        self.half = rules.pad / 2
        self.max_ripups = max_ripups
        left, bottom, right, top = box
        p = self.pitch
        if axis is None:
            self.x0 = math.floor(left / p) * p
        else:
            # a column on the axis, so that mirrored nodes are nodes
            self.x0 = axis - math.ceil((axis - left) / p) * p
        self.y0 = math.floor(bottom / p) * p
        self.nx = int(math.ceil((right - self.x0) / p)) + 1
        self.ny = int(math.ceil((top - self.y0) / p)) + 1
        self.nl = len(rules.metals)
        self.axis = axis
        self.axis_column = None if axis is None else int(round((axis - self.x0) / p))
        self.layer_index = {metal.name: k for k, metal in enumerate(rules.metals)}
        size = self.nx * self.ny * self.nl
        self.owner = [FREE] * size
        self.east = bytearray(size)      # 1 when the segment to the east neighbour is blocked
        self.north = bytearray(size)
        self.keep = [0] * size           # index into self.allowed; 0 is no keepout
        self.allowed = [None]
        self.obstacles = []              # (layer, box, net or None, wide)
        self.pins = {}
        self.bars = []                   # (layer, box, net) from each pin to its node
        self.net_index = {}
        self.names = []
        self.expanded = 0
        self.history = {}                # node -> times a net was taken up from it
        self.apart = {}                  # net index -> indices of nets it keeps a track away from

    # NODES
    def node(self, i, j, k):
        return (k * self.ny + j) * self.nx + i

    def where(self, node):
        i = node % self.nx
        j = (node // self.nx) % self.ny
        k = node // (self.nx * self.ny)
        return i, j, k

    def point(self, node):
        i, j, k = self.where(node)
        return (self.x0 + i * self.pitch, self.y0 + j * self.pitch, k)

    def mirror(self, node):
        i, j, k = self.where(node)
        i = 2 * self.axis_column - i
        if not 0 <= i < self.nx:
            return None
        return self.node(i, j, k)

    def _index(self, net):
        if net not in self.net_index:
            self.net_index[net] = len(self.names)
            self.names.append(net)
        return self.net_index[net]

    # INPUTS
    def add_obstacle(self, layer, box, net=None, wide=None):
        """A shape on a routing metal; wide says whether it keeps the wide-metal space, and by
        default a box is wide when its narrow side is over the metal's wide width."""
        if layer in self.layer_index:
            left, bottom, right, top = box
            box = (min(left, right), min(bottom, top), max(left, right), max(bottom, top))
            if wide is None:
                wide = min(box[2] - box[0], box[3] - box[1]) > self.rules.metal(layer).wide_width
            self.obstacles.append((layer, box, net, wide))

    def harvest(self, layout, cell, layers):
        """Every shape of the router's metals in cell as an obstacle; a shape under a pin is its net's."""
        for name in self.rules.metals:
            name = name.name
            number, datatype = layers[name]
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            # A piece of a polygon that is wide somewhere keeps the wide space, as a slab of a
            # plate would otherwise pass for a narrow line
            reach = dbu(self.rules.metal(name).wide_width) // 2 + 1
            wide_parts = region.sized(-reach).sized(reach)
            for polygon in region.each():
                wide = not (db.Region(polygon) & wide_parts).is_empty()
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    box = piece.bbox()
                    um = (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                    owner = None
                    for pin in (pin for pins in self.pins.values() for pin in pins):
                        if pin.layer == name and um[0] <= pin.x <= um[2] and um[1] <= pin.y <= um[3]:
                            owner = pin.net
                            break
                    self.add_obstacle(name, um, owner, wide)

    def add_keepout(self, box, layers=None, allowed=()):
        """No net but the allowed ones on the layers (every routing metal when None) over box."""
        allowed = frozenset(allowed)
        self.allowed.append(allowed)
        code = len(self.allowed) - 1
        layers = [self.layer_index[name] for name in (layers or self.layer_index) if name in self.layer_index]
        i1, j1, i2, j2 = self._span(box, self.half)
        for k in layers:
            for j in range(j1, j2 + 1):
                for i in range(i1, i2 + 1):
                    node = self.node(i, j, k)
                    if self.keep[node] == 0:
                        self.keep[node] = code
                    else:
                        merged = self.allowed[self.keep[node]] & allowed
                        self.allowed.append(merged)
                        self.keep[node] = len(self.allowed) - 1

    def add_pin(self, net, layer, x, y, snap=(0, 0)):
        """A pin at (x, y) on layer, reached from the nearest node (or the next one up or down in
        x or y where snap says +1 or -1) through a bar of the pad width."""
        if layer not in self.layer_index:
            raise RouteError(f"pin of {net} on {layer}, which the router does not route")
        p = self.pitch

        def snapped(value, origin, way):
            steps = (value - origin) / p
            if way > 0:
                return math.ceil(round(steps, 6))
            if way < 0:
                return math.floor(round(steps, 6))
            return int(math.floor(steps + 0.5))

        i, j = snapped(x, self.x0, snap[0]), snapped(y, self.y0, snap[1])
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            raise RouteError(f"pin of {net} at ({x:.3f}, {y:.3f}) lies outside the routing area")
        pin = Pin(net, layer, x, y, self.node(i, j, self.layer_index[layer]))
        self.pins.setdefault(net, []).append(pin)
        self._index(net)
        gx, gy = self.x0 + i * p, self.y0 + j * p
        h = self.half
        for box in ((min(x, gx) - h, y - h, max(x, gx) + h, y + h), (gx - h, min(y, gy) - h, gx + h, max(y, gy) + h)):
            self.add_obstacle(layer, box, net)
            self.bars.append((layer, box, net))
        return pin

    def _span(self, box, reach):
        p = self.pitch
        i1 = max(0, int(math.floor((box[0] - reach - self.x0) / p)))
        j1 = max(0, int(math.floor((box[1] - reach - self.y0) / p)))
        i2 = min(self.nx - 1, int(math.ceil((box[2] + reach - self.x0) / p)))
        j2 = min(self.ny - 1, int(math.ceil((box[3] + reach - self.y0) / p)))
        return i1, j1, i2, j2

    def _block(self):
        """Nodes and segments too near an obstacle. A net's own shape may be overlapped, never
        nearly touched, so a node over it is held for that net alone."""
        h, p = self.half, self.pitch
        for layer, box, net, wide in self.obstacles:
            metal = self.rules.metal(layer)
            k = self.layer_index[layer]
            clear = metal.wide_space if wide else metal.space
            own = None if net is None else self._index(net)
            i1, j1, i2, j2 = self._span(box, clear + h + p)
            for j in range(j1, j2 + 1):
                y = self.y0 + j * p
                for i in range(i1, i2 + 1):
                    x = self.x0 + i * p
                    node = self.node(i, j, k)
                    pad = (x - h, y - h, x + h, y + h)
                    if _gap(pad, box) < clear - 1e-9:
                        if own is not None and _overlap(pad, box):
                            self._hold(node, own)
                        else:
                            self.owner[node] = BLOCKED
                    for flags, segment in ((self.east, (x - h, y - h, x + p + h, y + h)),
                                           (self.north, (x - h, y - h, x + h, y + p + h))):
                        if _gap(segment, box) < clear - 1e-9 and (own is None or not _overlap(segment, box)):
                            flags[node] = 1

    def _hold(self, node, net):
        current = self.owner[node]
        if current == FREE:
            self.owner[node] = -3 - net
        elif current != -3 - net:
            self.owner[node] = BLOCKED

    # SEARCH
    def _passable(self, node, net, penalise=None):
        owner = self.owner[node]
        if owner not in (FREE, net, -3 - net):
            if penalise is None or owner < 0 or owner in penalise[1]:
                return False
        code = self.keep[node]
        return not code or self.names[net] in self.allowed[code]

    def _neighbours(self, node):
        i, j, k = self.where(node)
        metal = self.rules.metals[k]
        cost = LAYER_COST.get(k, 1.0)
        h_cost = cost * (1.0 if metal.direction == "h" else WRONG_WAY)
        v_cost = cost * (1.0 if metal.direction == "v" else WRONG_WAY)
        if i + 1 < self.nx and not self.east[node]:
            yield node + 1, h_cost, False
        if i > 0 and not self.east[node - 1]:
            yield node - 1, h_cost, False
        if j + 1 < self.ny and not self.north[node]:
            yield node + self.nx, v_cost, False
        if j > 0 and not self.north[node - self.nx]:
            yield node - self.nx, v_cost, False
        layer_size = self.nx * self.ny
        if k + 1 < self.nl:
            yield node + layer_size, VIA_COST, True
        if k > 0:
            yield node - layer_size, VIA_COST, True

    def _beside(self, node, nets):
        """Cost of a step onto node from the nets it should keep away from on its own metal: in
        full for one on the next track, half for one two tracks away, since sidewall coupling
        still reaches there."""
        i, j, _ = self.where(node)
        owner, nx, ny = self.owner, self.nx, self.ny
        cost = 0.0
        for reach, share in ((1, 1.0), (2, 0.5)):
            if ((i + reach < nx and owner[node + reach] in nets) or (i >= reach and owner[node - reach] in nets)
                    or (j + reach < ny and owner[node + reach * nx] in nets)
                    or (j >= reach and owner[node - reach * nx] in nets)):
                cost += share * APART_COST
        return cost

    def _search(self, net, sources, targets, allow=None, penalise=None):
        """Cheapest path from any source to any target; None when there is none. allow(node) may
        refuse nodes, and penalise = (cost, protected nets) lets the path cross other nets at a cost."""
        targets = set(targets)
        xs = [self.where(t)[0] for t in targets]
        ys = [self.where(t)[1] for t in targets]
        box = (min(xs), min(ys), max(xs), max(ys))

        def guess(node):
            i, j, _ = self.where(node)
            return max(box[0] - i, 0, i - box[2]) + max(box[1] - j, 0, j - box[3])

        # Nodes with enough metal of their own for a via to land and leave: the tree and the pins,
        # less pins whose bars are under the minimum area until a wire on their metal reaches them
        metal = (set(targets) | set(sources)) - self.small
        apart = self.apart.get(net)
        queue = []
        best = {}
        came = {}
        for source in sources:
            state = (source, source in self.small)
            best[state] = 0.0
            heapq.heappush(queue, (guess(source), 0.0, source, state[1]))
        expanded = 0
        while queue:
            _, cost, node, by_via = heapq.heappop(queue)
            if cost > best.get((node, by_via), math.inf):
                continue
            expanded += 1
            if node in targets:
                self.expanded += expanded
                path = [node]
                state = (node, by_via)
                while state in came:
                    state = came[state]
                    path.append(state[0])
                return path[::-1]
            for step, weight, via in self._neighbours(node):
                if via and (by_via and node not in metal or step in self.small):
                    continue    # a bare via stack leaves a pad under the minimum area
                if not self._passable(step, net, penalise):
                    continue
                if allow is not None and not allow(step):
                    continue
                if penalise is not None and self.owner[step] >= 0 and self.owner[step] != net:
                    weight += penalise[0]
                if apart:
                    weight += self._beside(step, apart)
                if step in self.history:
                    weight += HISTORY_COST * self.history[step]
                state = (step, via)
                total = cost + weight
                if total < best.get(state, math.inf):
                    best[state] = total
                    came[state] = (node, by_via)
                    heapq.heappush(queue, (total + guess(step), total, step, via))
        self.expanded += expanded
        return None

    def _tree(self, net, pins, allow=None, penalise=None):
        """A tree joining pins: each further pin, nearest first, reaches what is already joined."""
        index = self._index(net)
        tree = {pins[0]}
        paths = []
        left = list(pins[1:])
        while left:
            xs = [self.where(t)[0] for t in tree]
            ys = [self.where(t)[1] for t in tree]

            def distance(node):
                i, j, _ = self.where(node)
                return max(min(xs) - i, 0, i - max(xs)) + max(min(ys) - j, 0, j - max(ys))

            left.sort(key=distance)
            pin = left.pop(0)
            if pin in tree:
                continue
            path = self._search(index, [pin], tree, allow, penalise)
            if path is None:
                return None, pin
            tree.update(path)
            paths.append(path)
        return paths, None

    # COMMIT AND RIP-UP
    def _commit(self, net, paths):
        index = self._index(net)
        used = self.routed.setdefault(net, [])
        for path in paths:
            for first, second in zip(path, path[1:]):
                if self.where(first)[2] == self.where(second)[2]:
                    self.small.discard(first)
                    self.small.discard(second)
            for node in path:
                if self.owner[node] in (FREE, -3 - index):
                    self.owner[node] = index
                self.taken.setdefault(node, set()).add(net)
            used.append(path)

    def _rip(self, net):
        index = self._index(net)
        self.small |= self.small_pins.get(net, set())
        for path in self.routed.pop(net, []):
            for node in path:
                users = self.taken.get(node)
                if users:
                    users.discard(net)
                    if not users:
                        del self.taken[node]
                        if self.owner[node] == index:
                            self.owner[node] = self.held.get(node, FREE)

    def _region(self, nodes):
        points = [self.point(n) for n in nodes]
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        return f"({min(xs):.2f}, {min(ys):.2f}) to ({max(xs):.2f}, {max(ys):.2f}) um"

    def _pin_nodes(self, net):
        return list(dict.fromkeys(pin.node for pin in self.pins[net]))

    def _route_net(self, net):
        nodes = self._pin_nodes(net)
        paths, stuck = self._tree(net, nodes)
        if paths is not None:
            self._commit(net, paths)
            return []
        # Cross other nets at a cost, then take up the ones crossed
        paths, stuck = self._tree(net, nodes, penalise=(RIPUP_PENALTY, frozenset()))
        if paths is None:
            x, y, k = self.point(stuck)
            raise RouteError(f"net {net} can't be routed: its pin at ({x:.2f}, {y:.2f}) um on "
                             f"{self.rules.metals[k].name} has no path to its other pins even across other nets; "
                             f"blocked region {self._region(nodes)}")
        return self._crossed(net, paths)

    def _crossed(self, net, paths):
        """Other nets on the paths; each node they held there grows dearer for later searches."""
        crossed = set()
        for path in paths:
            for node in path:
                owner = self.owner[node]
                if owner >= 0 and owner != self._index(net):
                    crossed.add(self.names[owner])
                    self.history[node] = self.history.get(node, 0) + 1
        return sorted(crossed)

    def keep_apart(self, nets, others):
        """Routes of nets avoid the tracks beside others, and the other way round, at a cost."""
        for net in nets:
            for other in others:
                a, b = self._index(net), self._index(other)
                self.apart.setdefault(a, set()).add(b)
                self.apart.setdefault(b, set()).add(a)

    def route(self, order=(), pairs=()):
        """Every net with two or more pins, in order and then by name; pairs are mirrored about the axis."""
        if pairs and self.axis is None:
            raise RouteError("mirrored pairs need an axis")
        self._block()
        self.held = {node: owner for node, owner in enumerate(self.owner) if owner < -2}
        for net, pins in self.pins.items():
            for pin in pins:
                if self.owner[pin.node] not in (FREE, -3 - self._index(net)):
                    raise RouteError(f"pin of {net} at ({pin.x:.3f}, {pin.y:.3f}) on {pin.layer} is too near "
                                     f"another shape to be reached")
        for number, (layer, box, net) in enumerate(self.bars):
            for other_layer, other, other_net in self.bars[number + 1:]:
                if layer == other_layer and net != other_net and _gap(box, other) < self.rules.metal(layer).space - 1e-9:
                    raise RouteError(f"the pins of {net} and {other_net} near ({box[0]:.3f}, {box[1]:.3f}) on {layer} "
                                     f"are reached through bars closer than the space")
        self.routed = {}
        self.taken = {}
        self.small_pins = {net: {pin.node for pin in pins if self._bar_area(pin) < self.rules.metal(pin.layer).area}
                           for net, pins in self.pins.items()}
        self.small = set().union(*self.small_pins.values())
        for net in self.pins:
            if len(self._pin_nodes(net)) == 1 and self._pin_nodes(net)[0] in self.small:
                self._grow(net, self._index(net), self._pin_nodes(net))
        partner = {}
        for a, b in pairs:
            for net in (a, b):
                if net not in self.pins:
                    raise RouteError(f"net {net} of the pair {a}/{b} has no pins")
            partner[a], partner[b] = b, a
        nets = [net for net in order if net in self.pins]
        nets += sorted(net for net in self.pins if net not in nets)
        queue = [net for net in nets if len(self._pin_nodes(net)) > 1]
        results = {}
        ripups = 0
        while queue:
            net = queue.pop(0)
            if net in self.routed:
                continue
            if net in partner:
                first, second = sorted((net, partner[net]), key=nets.index)

                def attempt(first=first, second=second):
                    result, crossed = self._route_pair(first, second)
                    if result is not None:
                        results[first] = result
                    return crossed
            else:
                def attempt(net=net):
                    return self._route_net(net)

            crossed = attempt()
            if crossed:
                ripups += 1
                if ripups > self.max_ripups:
                    raise RouteError(f"net {net} can't be routed within {self.max_ripups} rip-ups; it needs "
                                     f"the space of {', '.join(crossed)}; blocked region "
                                     f"{self._region(self._pin_nodes(net))}")
                for other in crossed:
                    for name in (other, partner.get(other)):
                        if name:
                            self._rip(name)
                            queue.append(name)
                if attempt():
                    raise RouteError(f"net {net} can't be routed after taking up {', '.join(crossed)}; "
                                     f"blocked region {self._region(self._pin_nodes(net))}")
        self._fill_area()
        shapes = self._shapes()
        return Routing(shapes, {net: {n for p in paths for n in p} for net, paths in self.routed.items()},
                       [results[k] for k in sorted(results)], ripups, self.expanded, (self.nx, self.ny, self.nl))

    # PAIRS
    def _open(self, first, second):
        """Whether the step between two neighbouring nodes is open: a via, or a segment whose wire
        keeps clear of every obstacle."""
        low, high = min(first, second), max(first, second)
        if high - low == 1:
            return not self.east[low]
        if high - low == self.nx:
            return not self.north[low]
        return True

    def _bar_area(self, pin):
        gx, gy, _ = self.point(pin.node)
        w = self.rules.pad
        return w * (abs(pin.x - gx) + w) + w * (abs(pin.y - gy) + w) - w * w

    def _side(self, node):
        i = self.where(node)[0]
        return (i > self.axis_column) - (i < self.axis_column)

    def _mirror_pins(self, a, b):
        pins_a = sorted(self._pin_nodes(a))
        pins_b = sorted(self._pin_nodes(b))
        mirrored = sorted(self.mirror(n) if self.mirror(n) is not None else -1 for n in pins_a)
        return mirrored == pins_b

    def _alone(self, a, b):
        """Both nets of a pair routed on their own; the nets in the way, if any, with nothing kept."""
        for net in (a, b):
            crossed = self._route_net(net)
            if crossed:
                self._rip(a)
                self._rip(b)
                return crossed
        return []

    def _route_pair(self, a, b):
        """The pair's result and the nets in its way; with nets in the way nothing is kept."""
        if not self._mirror_pins(a, b):
            crossed = self._alone(a, b)
            return (None, crossed) if crossed else (PairResult(a, b, "not mirrored", note="the pins are not mirror images"), [])
        if any(self._side(n) == 0 for n in self._pin_nodes(a)):
            raise RouteError(f"a pin of {a} lies on the axis, so {a}/{b} can't be mirrored")

        # Each net's pins on one side form a tree there, and its mirror is the other net's tree on
        # the other side; the two trees of a net then meet across the axis.
        def side_pins(net, side):
            return [n for n in self._pin_nodes(net) if self._side(n) == side]

        def attempt(together):
            trees = {}
            for net, other, side in ((a, b, -1), (b, a, -1)):
                pins = side_pins(net, side)
                if len(pins) < 2:
                    trees[net] = []
                    continue
                other_index = self._index(other)

                def allow(node, side=side, other_index=other_index):
                    if self._side(node) != side:
                        return False
                    if not together:
                        return True
                    twin = self.mirror(node)
                    return twin is not None and self._passable(twin, other_index)

                paths, _ = self._tree(net, pins, allow)
                if paths is None:
                    return None
                trees[net] = paths
                self._commit(net, paths)
            twins = {}
            for net, other in ((a, b), (b, a)):
                mirrored = [[self.mirror(n) for n in path] for path in trees[net]]
                if any(n is None or not self._passable(n, self._index(other)) for path in mirrored for n in path):
                    return None
                if any(not self._open(first, second) for path in mirrored for first, second in zip(path, path[1:])):
                    return None
                twins[other] = mirrored
            for net in (a, b):
                self._commit(net, twins[net])
            return trees

        status = "mirrored"
        if attempt(False) is None:
            self._rip(a)
            self._rip(b)
            status = "rerouted together"
            if attempt(True) is None:
                self._rip(a)
                self._rip(b)
                crossed = self._alone(a, b)
                if crossed:
                    return None, crossed
                return PairResult(a, b, "not mirrored", note="no mirrored tree fits on either side"), []

        # CROSSINGS of the axis, one for each net whose pins lie on both sides
        crossings = 0
        for net in (a, b):
            index = self._index(net)
            sides = {self._side(n) for n in self._pin_nodes(net)}
            if len(sides) < 2:
                continue
            nodes = {n for path in self.routed.get(net, []) for n in path} | set(self._pin_nodes(net))
            left = [n for n in nodes if self._side(n) < 0]
            right = [n for n in nodes if self._side(n) > 0]
            path = self._search(index, left, right)
            if path is None:
                path = self._search(index, left, right, penalise=(RIPUP_PENALTY, frozenset()))
                if path is None:
                    raise RouteError(f"net {net} of the pair {a}/{b} can't cross the axis; blocked region "
                                     f"{self._region(left + right)}")
                crossed = self._crossed(net, [path])
                self._rip(a)
                self._rip(b)
                return None, crossed
            self._commit(net, [path])
            crossings += len(path)
        return PairResult(a, b, status, crossings), []

    def _fill_area(self):
        """A piece of metal under its layer's minimum area, such as a pin reached by a via alone,
        grows onto a free neighbouring node."""
        h, p = self.half, self.pitch
        for layer_index, metal in enumerate(self.rules.metals):
            by_net = {}
            for layer, box, net in self._shapes() + self.bars:
                if layer == metal.name:
                    by_net.setdefault(net, db.Region()).insert(db.Box(*(dbu(v) for v in box)))
            for net, region in by_net.items():
                index = self._index(net)
                for polygon in region.merged().each():
                    if polygon.area() * 1e-6 >= metal.area - 1e-9:
                        continue
                    nodes = [pin.node for pin in self.pins.get(net, ()) if self.where(pin.node)[2] == layer_index]
                    nodes += [n for n in self.routed_nodes(net) if self.where(n)[2] == layer_index]
                    inside = [n for n in nodes if polygon.inside(db.Point(*(dbu(v) for v in self.point(n)[:2])))]
                    if not self._grow(net, index, inside):
                        x, y, _ = self.point(inside[0]) if inside else (polygon.bbox().center().x / 1000,
                                                                        polygon.bbox().center().y / 1000, 0)
                        raise RouteError(f"net {net} has {polygon.area() * 1e-6:.3f} um2 of {metal.name} at "
                                         f"({x:.2f}, {y:.2f}) um, under the {metal.area:g} um2 minimum, and no free "
                                         f"node beside it")

    def routed_nodes(self, net):
        return {n for path in self.routed.get(net, []) for n in path}

    def _grow(self, net, index, nodes):
        for node in nodes:
            for step, _, via in self._neighbours(node):
                if via or not self._passable(step, index) or self.owner[step] == index:
                    continue
                self._commit(net, [[node, step]])
                return True
        return False

    # DRAWING
    def _shapes(self):
        h, p = self.half, self.pitch
        shapes = []
        for net, paths in self.routed.items():
            seen = set()
            for path in paths:
                for first, second in zip(path, path[1:]):
                    key = (min(first, second), max(first, second))
                    if key in seen:
                        continue
                    seen.add(key)
                    x1, y1, k1 = self.point(first)
                    x2, y2, k2 = self.point(second)
                    if k1 == k2:
                        shapes.append((self.rules.metals[k1].name,
                                       (min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h), net))
                    else:
                        low = min(k1, k2)
                        cut = self.rules.cuts[low]
                        c = cut.size / 2
                        shapes.append((cut.name, (x1 - c, y1 - c, x1 + c, y1 + c), net))
                        for k in (k1, k2):
                            shapes.append((self.rules.metals[k].name, (x1 - h, y1 - h, x1 + h, y1 + h), net))
                for node in path:
                    x, y, k = self.point(node)
                    shapes.append((self.rules.metals[k].name, (x - h, y - h, x + h, y + h), net))
        shapes += self.bars
        return _unique(shapes)


def _unique(shapes):
    seen = set()
    result = []
    for layer, box, net in shapes:
        key = (layer, tuple(dbu(v) for v in box), net)
        if key not in seen:
            seen.add(key)
            result.append((layer, box, net))
    return result


def draw(canvas, routing):
    """Every routed shape into the canvas's cell."""
    for layer, box, _ in routing.shapes:
        canvas.box(layer, *box)
