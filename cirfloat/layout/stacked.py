"""The SG13G2 FIA core with its reservoirs and C_C over the device rows, wired by the router."""

import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from ..design import common_centroid
from . import ihp_parts as parts
from .canvas import Canvas, dbu
from .coupling import couplings
from .floorplan import LayoutError, Placed
from .ihp import LAYERS, TECHNOLOGY
from .router import Router, draw as draw_routes, rules as router_rules

# Nets that swap under the mirror about the vertical axis: the halves, and reservoir A with B
HALF_PAIRS = (("INP", "INN"), ("GNP", "GNN"), ("GPP", "GPN"), ("OUTP", "OUTN"))
RESERVOIR_PAIRS = (("RAT", "RBT"), ("RAB", "RBB"), ("PH_RA", "PH_RB"), ("PH_RA_B", "PH_RB_B"),
                   ("PH_CHA", "PH_CHB"), ("PH_CHA_B", "PH_CHB_B"))
QUIET = ("VDD", "VSS", "VCM", "VBN", "VBP")
ROUTE_ORDER = ("INP", "INN", "GNP", "GNN", "GPP", "GPN", "OUTP", "OUTN", "RN", "RP", "VBN", "VBP",
               "PH_RST", "PH_RST_B", "VCM")
LABEL_LAYERS = ("metal3", "metal2", "metal4", "metal1")
PHASES = ("PH_RST", "PH_RST_B", "PH_RA", "PH_RA_B", "PH_RB", "PH_RB_B", "PH_CHA", "PH_CHA_B", "PH_CHB", "PH_CHB_B")


@dataclass(frozen=True)
class Frame:
    unit_gap: float = 0.8       # active to active in a row
    row_gap: float = 2.0        # between the unit rows of a quad, for the upper row's gates
    group_gap: float = 2.5      # ring to ring; ntap1 nBuLay needs 1.5 um (NBL.b)
    band_gap: float = 3.0        # between device rows
    clear: dict = field(default_factory=lambda: {"nmos": 1.0, "pmos": 1.2})
    nwell_margin: float = 0.5
    cap_gap: float = 3.0        # Metal5 to Metal5 of neighbouring capacitors
    cap_margin: float = 0.6     # Metal5 past the MIM
    tab: float = 2.9            # TopMetal1 tab below the plate
    outer_clear: float = 3.0    # everything to the outer ptap ring


FRAME = Frame()


# COUPLING LIMITS, fF
# A gate plate near a line that moves loses gain (3.5 fF of an output line cost about 6%); wiring
# beside a capacitor's own plates adds to it, held to 1% of the capacitor.
GATE_LINE_LIMIT = 0.35
SUMMING_OUTPUT_LIMIT = 1.0
SUMMING_PHASE_LIMIT = 0.35
PLATE_SHARE = 0.01
CMIM_FF_PER_UM2 = 1.5     # cap_cmim, area term


def twin_map(design):
    twins = {}
    for a, b in HALF_PAIRS + RESERVOIR_PAIRS:
        twins[a], twins[b] = b, a
    return twins


def _twin_device(design, device, twins):
    """The device whose nets are the mirror images of device's; among the units of a split
    capacitor, the unit of the same number."""
    pins = {pin: twins.get(net, net) for pin, net in device.pins.items()}
    found = [other for other in design.devices if type(other) is type(device) and other.pins == pins
             and getattr(other, "kind", None) == getattr(device, "kind", None)]
    number = re.search(r"_\d+$", device.name)
    for other in found:
        if number is None or other.name.endswith(number.group()):
            return other
    raise LayoutError(f"{design.cell}: {device.name} has no mirror image among the devices")


def _side(device, twins):
    """-1 for the left half (P half or reservoir A), +1 for its twin, 0 for devices on the axis."""
    firsts = {a for a, _ in HALF_PAIRS + RESERVOIR_PAIRS}
    seconds = {b for _, b in HALF_PAIRS + RESERVOIR_PAIRS}
    nets = set(device.pins.values())
    if nets & firsts:
        return -1
    if nets & seconds:
        return 1
    return 0


@dataclass
class Drawing:
    layout: object
    placed: list
    rings: list           # (kind, group, box)
    routing: object
    coupling: list        # (net, net, fF, limit, what)
    area: float


class _Board:
    """Placement of units and rings into the top cell, with the router's pins."""

    def __init__(self, layout, top, pitch):
        self.layout = layout
        self.pitch = pitch
        self.plates = {}      # capacitor -> its Metal5 plate
        self.canvas = Canvas(layout, top, LAYERS)
        self.pins = []        # (net, layer, x, y, snap)
        self.placed = []
        self.rings = []
        self.shapes = []      # (layer, box, net) of the capacitors, for the coupling report
        self.boxes = []       # outlines of everything drawn, for the outer ring

    def unit(self, device, kind, x, y, mirror):
        """One MOS unit with its active's left edge at x (its right edge when mirrored), gates down."""
        w, l = device.w / device.units, device.l
        part = parts.mos_unit(self.layout, kind, w, l, stacked=False)
        length = part.right
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, dbu(x), dbu(y))
        self.canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
        sign = -1 if mirror else 1
        left = x - length if mirror else x
        self.placed.append(Placed(device.name, kind, device.group, left, w, l))
        for pin in ("s", "d", "g"):
            px, py = part.terminals[pin]
            self.pins.append((device.pins[pin], "metal2", x + sign * px, y + py,
                              (_way(x + sign * px, self.pitch), -1 if pin == "g" else 0)))
        return length

    def ring(self, kind, group, box, tie):
        left, bottom, right, top = box
        ring = parts.guard_ring(self.canvas, kind, left, bottom, right, top)
        self.rings.append((kind, group, ring))
        self.boxes.append(ring)
        x, y = tie(ring)
        parts.via(self.canvas, "via1", x, y)
        self.pins.append(("VSS" if kind == "nmos" else "VDD", "metal2", x, y, (0, 0)))
        return ring

    def cap(self, cap, x, y, mirror, flip=False):
        """A cmim unit whose plate's corner nearest the axis is at (x, y): its lower corner, or its
        upper one when flipped, with the terminals then above the plate."""
        part = parts.cap_unit(self.layout, cap.w, cap.l)
        rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror, flip)]
        self.canvas.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(rotation, dbu(x), dbu(y))))
        sign = -1 if mirror else 1
        rise = -1 if flip else 1
        for pin in ("bottom", "top"):
            px, py = part.terminals[pin]
            self.pins.append((cap.pins[pin], "metal2", x + sign * px, y + rise * py, (0, -rise)))
        m = FRAME.cap_margin
        far = x + sign * cap.w
        low, high = (y - cap.l, y) if flip else (y, y + cap.l)
        plate = (min(x, far) - m, low - m, max(x, far) + m, high + m)
        self.shapes.append(("metal5", plate, cap.bottom))
        self.shapes.append(("mim", (min(x, far), low, max(x, far), high), cap.top))
        self.shapes.append(("topmetal1", (min(x, far), low, max(x, far), high), cap.top))
        self.boxes.append((plate[0], plate[1], plate[2], high + FRAME.tab) if flip else
                          (plate[0], low - FRAME.tab, plate[2], plate[3]))
        self.plates[cap.name] = plate
        return plate


def _way(x, pitch):
    """Which way a pin at x snaps: to the nearer grid line, and away from the axis on a tie, so
    that the pins of mirrored units land on mirrored nodes."""
    frac = round((x % pitch) / pitch, 6)
    if abs(frac - 0.5) < 1e-6:
        return -1 if x < 0 else 1
    return 1 if frac > 0.5 else -1


def _on_grid(value, pitch, offset=0.0):
    """The nearest value at or below that sits offset past a multiple of pitch."""
    return math.floor(round((value - offset) / pitch, 6)) * pitch + offset


def _groups(design, twins):
    """Layout groups: the common-centroid quads on the axis, the left switch groups with their
    twins, and the bias groups."""
    quads, lefts, centre = {}, {}, {}
    for device in design.mos():
        key = (device.kind, device.group or device.name)
        members = [d for d in design.mos() if (d.kind, d.group or d.name) == key]
        if common_centroid(members):
            quads.setdefault(key, []).append(device)
        elif _side(device, twins) < 0:
            lefts.setdefault(key, []).append(device)
        elif _side(device, twins) == 0:
            centre.setdefault(key, []).append(device)
    return quads, lefts, centre


def _row(board, kind, quad, left_devices, twins, design, base, pitch):
    """A device row: the quad on the axis and a switch group on each side; returns the row's top."""
    clear = FRAME.clear[kind]
    top_edge = base

    # QUAD, two unit rows; the left column holds one unit of each device, the right column their twins
    quad_top = base
    quad_left = 0.0
    if quad:
        first, second = quad
        w = first.w / first.units
        length = 0.68 + first.l
        # source on the grid, active clear of the axis by half a unit gap
        source = _on_grid(-(length - parts.SD_INSET) - FRAME.unit_gap / 2, pitch)
        x = source - parts.SD_INSET
        rows = first.units // 2
        y = base
        for row in range(2 * rows):
            device = (first, second)[row % 2]
            board.unit(device, kind, x, y, mirror=False)
            board.unit(_twin_device(design, device, twins), kind, -x, y, mirror=True)
            y_top = y + w
            y += _row_step(w, pitch)
        inner = (x - clear, base + parts.UNIT_BOTTOM - clear, -x + clear, y_top + clear)
        ring = board.ring(kind, quad[0].group, inner, lambda r: _tie(r, pitch))
        quad_top, quad_left = ring[3], ring[0]
    top_edge = max(top_edge, quad_top)

    # SWITCHES, left of the quad, and their twins
    if left_devices:
        widest = max(d.w / d.units for d in left_devices)
        ring_right = quad_left - FRAME.group_gap if quad else -FRAME.group_gap / 2
        x = ring_right - parts.TAP - clear
        units = []
        for device in reversed(left_devices):
            length = 0.68 + device.l
            source = _on_grid(x - length + parts.SD_INSET, pitch)
            x = source - parts.SD_INSET
            units.append((device, x))
            x -= FRAME.unit_gap
        for device, ux in units:
            board.unit(device, kind, ux, base, mirror=False)
            board.unit(_twin_device(design, device, twins), kind, -ux, base, mirror=True)
        inner_right = units[0][1] + 0.68 + units[0][0].l + clear
        inner = (units[-1][1] - clear, base + parts.UNIT_BOTTOM - clear, inner_right, base + widest + clear)
        ring = board.ring(kind, left_devices[0].group, inner, lambda r: _tie(r, pitch))
        mirrored = (-inner[2], inner[1], -inner[0], inner[3])
        board.ring(kind, left_devices[0].group, mirrored, lambda r: _tie(r, pitch, right=True))
        top_edge = max(top_edge, ring[3])
    return top_edge


def _row_step(w, pitch):
    """Unit row to unit row in a quad: the active, the upper gates and the pins between them."""
    return math.ceil(round((w + FRAME.row_gap) / pitch, 6)) * pitch


def _tie(ring, pitch, right=False):
    """The centre of the ring's upper bar at its left end (right end for a twin); the router
    reaches it through a bar, so the via keeps its Metal1 end cap whatever the ring's size."""
    left, _, right_edge, top = ring
    x = right_edge - parts.TAP / 2 if right else left + parts.TAP / 2
    return x, top - parts.TAP / 2


def _bias(board, groups, base, pitch):
    """Bias groups side by side on the axis, NMOS on the left; returns the row's top."""
    top = base
    placed = []
    for (kind, name), devices in sorted(groups.items()):
        clear = FRAME.clear[kind]
        width = sum(0.68 + d.l for d in devices) + FRAME.unit_gap * (len(devices) - 1)
        placed.append((kind, name, devices, width + 2 * clear + 2 * parts.TAP))
    total = sum(item[3] for item in placed) + FRAME.group_gap * (len(placed) - 1)
    x = -total / 2
    for kind, name, devices, _ in placed:
        clear = FRAME.clear[kind]
        inner_left = x + parts.TAP
        ux = inner_left + clear
        widest = 0.0
        for device in devices:
            source = -_on_grid(-(ux + parts.SD_INSET), pitch)
            ux = source - parts.SD_INSET
            length = board.unit(device, kind, ux, base, mirror=False)
            widest = max(widest, device.w)
            ux += length + FRAME.unit_gap
        inner = (inner_left, base + parts.UNIT_BOTTOM - clear, ux - FRAME.unit_gap + clear, base + widest + clear)
        ring = board.ring(kind, name, inner, lambda r: _tie(r, pitch))
        if kind == "pmos":
            m = FRAME.nwell_margin
            board.canvas.box("nwell", ring[0] - m, ring[1] - m, ring[2] + m, ring[3] + m)
        top = max(top, ring[3])
        x = ring[2] + FRAME.group_gap
    return top


def _base(y, pitch):
    """A row base at or above y whose gate contacts sit on the grid."""
    offset = -parts.GATE_Y % pitch
    return -_on_grid(-(y - offset), pitch) + offset


def draw(design, rules=None):
    """The layout of fia_core on SG13G2; RouteError when a net can't be routed."""
    design.check()
    if design.cell != "fia_core" or design.kit != "ihp-sg13g2":
        raise LayoutError(f"the stacked core draws fia_core on ihp-sg13g2 only, not {design.cell} on {design.kit}")
    rules = rules or router_rules(design.kit)
    pitch = rules.pitch
    twins = twin_map(design)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(design.cell)
    board = _Board(layout, top, pitch)
    quads, lefts, centre = _groups(design, twins)

    # DEVICE ROWS from y = 0 up: NMOS, PMOS, bias
    y = _base(0.0, pitch)
    n_top = _row(board, "nmos", _quad(quads, "nmos"), _left(lefts, "nmos"), twins, design, y, pitch)
    p_base = _base(n_top + FRAME.band_gap + parts.TAP + FRAME.clear["pmos"] - parts.UNIT_BOTTOM, pitch)
    first_pmos_ring = len(board.rings)
    p_top = _row(board, "pmos", _quad(quads, "pmos"), _left(lefts, "pmos"), twins, design, p_base, pitch)
    pmos_rings = [ring for _, _, ring in board.rings[first_pmos_ring:]]
    if pmos_rings:
        m = FRAME.nwell_margin
        board.canvas.box("nwell", min(r[0] for r in pmos_rings) - m, min(r[1] for r in pmos_rings) - m,
                         max(r[2] for r in pmos_rings) + m, max(r[3] for r in pmos_rings) + m)
        p_top += m
    b_base = _base(p_top + FRAME.band_gap + parts.TAP + FRAME.clear["pmos"] - parts.UNIT_BOTTOM, pitch)
    device_top = _bias(board, centre, b_base, pitch)
    device_bottom = min(r[1] for _, _, r in board.rings)
    device_half = max(max(abs(r[0]), abs(r[2])) for _, _, r in board.rings)

    # CAPACITORS over the rows: the reservoir units in a column each side of the axis, C_C in a
    # column farther out, each column mirrored about the axis
    reservoir = sorted((c for c in design.caps() if c.group == "reservoir" and _side(c, twins) < 0), key=lambda c: c.name)
    coupling_left = sorted((c for c in design.caps() if c.group == "coupling" and _side(c, twins) < 0),
                           key=lambda c: (c.top[:2] != "GP", c.name))
    if not reservoir or not coupling_left or 2 * (len(reservoir) + len(coupling_left)) != len(design.caps()):
        raise LayoutError(f"{design.cell}: the stacked core places the reservoirs and C_C of both halves only")
    res = reservoir[0]
    m = FRAME.cap_margin
    axis_gap = -_on_grid(-(FRAME.cap_gap / 2 + m), pitch)
    res_right_edge = axis_gap + res.w
    if device_half > res_right_edge + m:
        raise LayoutError(f"{design.cell}: the device rows ({2 * device_half:.1f} um) are wider than the reservoirs")
    column_x = -_on_grid(-(res_right_edge + m + FRAME.cap_gap + m), pitch)
    plate_offset = 0.3 % pitch       # bottom-plate terminal 0.3 um under the plate, on the grid

    def step(cap):
        return -_on_grid(-(cap.l + m + FRAME.cap_gap + FRAME.tab), pitch)

    # The reservoirs are flipped, so that they cover the rows from the bottom up and their
    # terminals land above them, clear of the switch pins
    y = _on_grid(device_bottom + FRAME.tab, pitch, plate_offset)
    for cap in coupling_left:
        board.cap(cap, -column_x, y, mirror=True)
        board.cap(_twin_device(design, cap, twins), column_x, y, mirror=False)
        y += step(cap)
    y = -_on_grid(-(device_bottom + m + res.l), pitch, plate_offset)
    for cap in reservoir:
        board.cap(cap, -axis_gap, y, mirror=True, flip=True)
        board.cap(_twin_device(design, cap, twins), axis_gap, y, mirror=False, flip=True)
        y += step(cap)

    # OUTER RING round everything, tied to VSS
    c = FRAME.outer_clear
    left = min(b[0] for b in board.boxes) - c
    right = -left
    bottom = min(b[1] for b in board.boxes) - c
    top_y = max(b[3] for b in board.boxes) + c
    outer = board.ring("nmos", "outer", (left, bottom, right, top_y), lambda r: _tie(r, pitch))

    # ROUTING
    router = Router(rules, outer, axis=0.0)
    for net, layer, x, y, snap in board.pins:
        router.add_pin(net, layer, x, y, snap)
    router.harvest(layout, top, LAYERS)
    for cap in design.caps():
        if cap.group != "coupling":
            continue
        plate = board.plates[cap.name]
        router.add_keepout(plate, layers=("metal4",))
        half = [a if _side(cap, twins) < 0 else b for a, b in HALF_PAIRS if a != "OUTP"]
        router.add_keepout(plate, layers=("metal1", "metal2", "metal3"), allowed=QUIET + tuple(half))
    gates = sorted({cap.top for cap in design.caps() if cap.group == "coupling"})
    summing = sorted({cap.bottom for cap in design.caps() if cap.group == "coupling"})
    router.keep_apart(gates + summing, ("OUTP", "OUTN") + PHASES)
    routing = router.route(order=ROUTE_ORDER, pairs=HALF_PAIRS + RESERVOIR_PAIRS)
    draw_routes(board.canvas, routing)

    # LABELS
    _labels(board.canvas, design, routing, router)

    coupling = _coupling(design, board, routing, _terminal_metal1(layout, top, board.pins))
    area = (outer[2] - outer[0]) * (outer[3] - outer[1])
    return Drawing(layout, board.placed, board.rings, routing, coupling, area)


def _quad(quads, kind):
    found = [devices for (k, _), devices in quads.items() if k == kind]
    if len(found) > 1:
        raise LayoutError(f"more than one common-centroid {kind} group")
    return found[0] if found else None


def _left(lefts, kind):
    found = []
    for (k, _), devices in sorted(lefts.items()):
        if k == kind:
            found += devices
    return found


def _labels(canvas, design, routing, router):
    """Each port on a pin shape over its net's metal, highest metal first; inner nets as text."""
    for net in list(design.ports) + list(design.labels):
        shapes = [(layer, box) for layer, box, name in routing.shapes if name == net and layer.startswith("metal")]
        if not shapes:
            raise LayoutError(f"{design.cell}: net {net} has no metal to carry its label")
        layer, box = min(shapes, key=lambda item: (LABEL_LAYERS.index(item[0]), item[1][0], item[1][1]))
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        if net in design.ports:
            h = router.half
            canvas.box(f"{layer}.pin", x - h, y - h, x + h, y + h)
            canvas.text(f"{layer}.pin", net, x, y)
        else:
            canvas.text(f"{layer}.text", net, x, y)


def _terminal_metal1(layout, top, pins):
    """The devices' own Metal1 under each pin's via, with the pin's net, for the coupling model."""
    index = layout.find_layer(*LAYERS["metal1"])
    shapes = []
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        nets = {net for net, _, x, y, _ in pins if polygon.inside(db.Point(dbu(x), dbu(y)))}
        if len(nets) != 1:
            continue
        net = nets.pop()
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            shapes.append(("metal1", (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000), net))
    return shapes


def _coupling(design, board, routing, terminals):
    """Wiring coupling of the pairs the core is sensitive to, with each pair's limit."""
    shapes = list(routing.shapes) + board.shapes + terminals
    plates = {}
    for cap in design.caps():
        root, units, area = plates.get((cap.top, cap.bottom), (re.sub(r"_\d+$", "", cap.name), 0, 0.0))
        plates[(cap.top, cap.bottom)] = (root, units + 1, area + cap.w * cap.l)
    pairs = [(top, bottom, PLATE_SHARE * CMIM_FF_PER_UM2 * area, "plates of " + root)
             for (top, bottom), (root, _, area) in plates.items()]
    summing = sorted({cap.bottom for cap in design.caps() if cap.group == "coupling"})
    gates = sorted({cap.top for cap in design.caps() if cap.group == "coupling"})
    outputs = ("OUTP", "OUTN")
    for node in summing:
        for out in outputs:
            pairs.append((node, out, SUMMING_OUTPUT_LIMIT, "summing node to output"))
        for phase in PHASES:
            pairs.append((node, phase, SUMMING_PHASE_LIMIT, "C_C bottom plate to phase line"))
    for gate in gates:
        for line in outputs + PHASES:
            pairs.append((gate, line, GATE_LINE_LIMIT, "C_C top plate to " + ("output" if line in outputs else "phase line")))
    found = couplings(shapes, [(a, b) for a, b, _, _ in pairs])
    alone = {}
    for cap in design.caps():
        key = (cap.w, cap.l)
        if key not in alone:
            m = FRAME.cap_margin
            unit = [("metal5", (-m, -m, cap.w + m, cap.l + m), "B"), ("mim", (0, 0, cap.w, cap.l), "T"),
                    ("topmetal1", (0, 0, cap.w, cap.l), "T")]
            alone[key] = couplings(unit, [("T", "B")])[("T", "B")]
    result = []
    own = {}
    for cap in design.caps():
        own[(cap.top, cap.bottom)] = own.get((cap.top, cap.bottom), 0.0) + alone[(cap.w, cap.l)]
    for a, b, limit, what in pairs:
        value = found[(a, b)] - own.get((a, b), 0.0)
        result.append((a, b, value, limit, what))
    return result


def report(drawing):
    """The coupling table as Markdown lines, and the pairs over their limits."""
    lines = ["| nets | what | wiring coupling (fF) | limit (fF) | result |", "|---|---|---|---|---|"]
    over = []
    for a, b, value, limit, what in drawing.coupling:
        result = "ok" if value <= limit else "over"
        if result == "over":
            over.append((a, b))
        lines.append(f"| {a} to {b} | {what} | {value:.3f} | {limit:.3g} | {result} |")
    return lines, over
