"""Unit capacitor array in common centroid with a dummy ring, strap wiring and a ptap guard ring."""

import itertools
import math
from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as db

from ..design import Cap
from . import ihp_parts as parts
from .canvas import Canvas, dbu
from .coupling import couplings
from .ihp import LAYERS, TECHNOLOGY, pcell

MIM_ENCLOSURE = 0.6     # Metal5 round MIM (MIM.c)
METAL5_SPACE = 0.24     # M5.e, beside a plate wider than 0.39 um
BRIDGE_HALF = 1.0       # TopMetal1 bridges stay 1.86 um inside the MIM corners (MIM.e asks 0.6)
TIE_EXTENSION = 0.72    # Metal5 tongue of a dummy, for TopVia1 with TV1.c on every side
TIE_HALF = 0.5
EXIT_OFFSET = 1.2       # TopVia1 of an exit beside its TopVia2
DUMMY_DROP = 2.0        # VSS drop of an upper dummy, clear of the strap's drop
TOPVIA1 = 0.42          # TV1.a
TOPVIA1_METAL5 = 0.1    # TV1.c
TOPVIA1_TOP = 0.42      # TV1.d
TOPVIA2 = 0.9           # TV2.a
TOPVIA2_TOP = 0.5       # TV2.c and TV2.d
TOPMETAL1_SPACE = 1.64  # TM1.b
TOPMETAL2_HALF = 1.0    # TM2.a asks 2 um
LINE_HALF = 0.15        # Metal3 tracks, Metal4 stubs, Metal2 and Metal4 spines
SLOT_BASE = 0.5         # lowest track above the row's MIM edge
SLOT_PITCH = 0.6
SPINE_PITCH = 0.7
BUS_PITCH = 0.6
RING_CLEAR = 1.0
PAD_INSET = 0.34        # the PCell's TopMetal1 inside the MIM edge
SNC_SHIFT = 1.5
MAX_COLUMNS = 22
SEARCH_STEPS = 16       # per group and direction when refused counts look for placeable ones

# Track slots of one row, mirrored between the halves (slot k of P is slot 8 - k of N)
# and no track lies beside the other plate of its capacitor
SLOTS = {"CLBP": 0, "SBP": 1, "CLTP": 2, "OUTP": 3, "VCM": 4, "OUTN": 5, "CLTN": 6, "SBN": 7, "CLBN": 8}
LIMITS_FF = {("XP", "SBP"): 2.0, ("XP", "OUTP"): 2.0, ("SNCP", "VCM"): 0.1,
             ("XN", "SBN"): 2.0, ("XN", "OUTN"): 2.0, ("SNCN", "VCM"): 0.1}
HALF_NETS = ("X", "SB", "OUT", "SNC", "CLT", "CLB")


class ArrayError(RuntimeError):
    pass


@dataclass
class Unit:
    column: int
    row: int
    name: str        # Cap name, or "" for a dummy
    top: str
    bottom: str


@dataclass
class Strap:
    net: str
    cells: list      # (column, row) from the inner end to the edge
    exit: str        # up, down or left


@dataclass
class Plan:
    columns: int
    rows: int
    pitch: float
    side: float
    units: list = field(default_factory=list)     # P half
    straps: list = field(default_factory=list)    # P half, on TopMetal2
    bridges: list = field(default_factory=list)   # P half, TopMetal1 between neighbours


@dataclass
class ArrayDrawing:
    layout: object
    plan: Plan
    units: list      # every unit of both halves, dummies included
    ring: tuple
    coupling: dict   # (net, net) -> (units, wiring coupling in fF)


def mirror_net(net):
    for stem in HALF_NETS:
        if net == stem + "P":
            return stem + "N"
        if net == stem + "N":
            return stem + "P"
    return net


def mirror_name(name):
    stem, _, index = name.partition("_")
    if stem.endswith("P"):
        stem = stem[:-1] + "N"
    return stem + ("_" + index if index else "")


def _counts(design):
    groups = {}
    for cap in design.caps():
        groups.setdefault(cap.name.partition("_")[0], []).append(cap)
    try:
        return {key: groups[key] for key in ("CSP", "CSNCP", "CCLSP", "CIP", "CSN", "CSNCN", "CCLSN", "CIN")}
    except KeyError as missing:
        raise ArrayError(f"{design.cell}: no capacitor group {missing}") from None


class Counts(NamedTuple):
    cs: int
    snc: int
    cls: int
    ci: int

    def __str__(self):
        return f"{self.cs} C_S, {self.snc} C_SNC, {self.cls} C_CLS and {self.ci} C_I units per half"


class Suggestion(NamedTuple):
    change: str      # C_CLS, C_S and C_I, or C_SNC
    counts: Counts
    steps: int       # signed, in units of C_CLS or C_SNC, or in multiples of C_S:C_I in lowest terms


@dataclass
class _Arrangement:
    segment: int
    columns: int
    upper: list      # rows
    lower: list
    segments: dict   # (column, band) -> "X" or "CLS"
    chosen: set      # C_S cells
    x_cells: list    # summing-node cells, C_S among them
    middle_cls: list
    snc_cells: list


class _Refused(Exception):
    pass


def placeable(cs, snc, cls, ci):
    """True when plan places these units per half."""
    try:
        _arrange(_valid(cs, snc, cls, ci))
    except _Refused:
        return False
    return True


def nearest(cs, snc, cls, ci):
    """Placeable counts nearest these, one group changed at a time, nearer first within each group.

    C_CLS and C_SNC move one unit a step with the rest held. C_S and C_I move together by their
    ratio in lowest terms, so that the gain stays. Each group is searched at most SEARCH_STEPS
    steps down and up, and each direction stops at its first count that places. At equal distance
    the lower count comes first.
    """
    counts = _valid(cs, snc, cls, ci)
    found = []
    for change, step in _moves(counts):
        nearer = []
        for sign in (-1, 1):
            for steps in range(1, SEARCH_STEPS + 1):
                candidate = Counts(*(count + sign * steps * delta for count, delta in zip(counts, step)))
                if min(candidate) < 1:
                    break
                if placeable(*candidate):
                    nearer.append(Suggestion(change, candidate, sign * steps))
                    break
        found += sorted(nearer, key=lambda suggestion: (abs(suggestion.steps), suggestion.steps))
    return found


def _moves(counts):
    ratio = math.gcd(counts.cs, counts.ci) or 1
    return [("C_CLS", (0, 0, 1, 0)), ("C_S and C_I", (counts.cs // ratio, 0, 0, counts.ci // ratio)),
            ("C_SNC", (0, 1, 0, 0))]


def _valid(cs, snc, cls, ci):
    counts = Counts(cs, snc, cls, ci)
    for name, count in zip(("C_S", "C_SNC", "C_CLS", "C_I"), counts):
        if isinstance(count, bool) or not isinstance(count, int):
            raise TypeError(f"fia_caps: the {name} count {count!r} is not a whole number")
        if count < 0:
            raise ValueError(f"fia_caps: the {name} count {count} is negative")
    return counts


def _refusal(counts, reason):
    """The reason and the nearest counts that place, as the text of an ArrayError."""
    suggestions = nearest(*counts)
    ratio = math.gcd(counts.cs, counts.ci) or 1
    rule = (f"one group changed at a time by at most {SEARCH_STEPS} steps each way, the rest held "
            f"and C_S kept with C_I at {counts.cs // ratio}:{counts.ci // ratio}")
    if not suggestions:
        return f"{reason}.\nNo counts place either with {rule}."
    lines = [f"{reason}.\nNearest counts that place, nearer first, with {rule}:"]
    for change, _ in _moves(counts):
        options = []
        for suggestion in (entry for entry in suggestions if entry.change == change):
            new = suggestion.counts
            if change == "C_S and C_I":
                options.append(f"{new.cs} and {new.ci} ({new.cs - counts.cs:+d} and {new.ci - counts.ci:+d})")
            else:
                options.append(f"{new.cls if change == 'C_CLS' else new.snc} ({suggestion.steps:+d})")
        lines.append(f"  {change}: {' or '.join(options) or 'none'}")
    return "\n".join(lines)


def _arrange(counts):
    """Cells of the P half for the counts, or _Refused with the reason."""
    cs, snc, cls, ci = counts
    x_count = cs + ci
    if min(counts) < 1:
        raise _Refused(f"{counts} leave a capacitor without units")

    # SEGMENT LENGTH AND COLUMN COUNT
    # The middle row carries the C_SNC units and columns / 2 - snc C_CLS units per half, two
    # segments carry the rest of C_CLS, and every other segment belongs to one half's summing node.
    choice = None
    for segment in range(1, 20):
        columns = 2 * (cls - 2 * segment + snc)
        if columns >= 6 and columns // 2 > snc and (columns - 2) * segment == x_count and cs % 2 == 0:
            shape = abs(columns - (2 * segment + 1))
            if choice is None or shape < choice[2]:
                choice = (segment, columns, shape)
    if choice is None:
        raise _Refused(f"{counts} have no common-centroid arrangement in this array")
    segment, columns, _ = choice

    # Wider arrays are refused because ranking tries all 3 ** (columns / 2 - 1) arrangements of a
    # half, which takes about 2 s at 22 columns and 3.3 times as long for each further column pair.
    if columns > MAX_COLUMNS:
        raise _Refused(f"{counts} need {columns} columns, more than the {MAX_COLUMNS} whose arrangements can be ranked")
    rows = 2 * segment + 1
    middle = segment
    centre_left = columns // 2 - 1
    upper = list(range(middle + 1, rows))
    lower = list(range(0, middle))
    middle_cls = [(c, middle) for c in range(columns // 2 - snc)]
    snc_cells = [(centre_left - k, middle) for k in range(snc)]
    if cs // 2 > 2 * segment:
        raise _Refused(f"{cs} C_S units are more than two per row of the array")

    # SEGMENTS AND C_S
    # Among the arrangements of the best rank, C_S takes first its share of the bridged units of
    # the C_SNC column, which have no strap over them and so less wiring coupling, and then the
    # spread about the centre nearest that of the whole summing node, so that C_S and C_I see a
    # bowed gradient alike.
    pairs = [(centre_left - k, columns // 2 + k) for k in range(columns // 2)]
    middle_offset = sum(2 * c - (columns - 1) for c, _ in middle_cls)
    band_rows = {"upper": upper, "lower": lower}
    best = None
    for rank, segments in _arrangements(pairs, segment, middle_offset):
        if best is not None and rank > best[0][0]:
            break
        chosen = _cs_cells(segments, pairs, upper, lower, middle, cs)
        if chosen is None:
            continue
        x_cells = [(c, r) for (c, band), group in segments.items() if group == "X" for r in band_rows[band]]
        bridged = sum(1 for r in upper if (centre_left, r) in chosen)
        key = (rank, abs(bridged * x_count - len(upper) * cs),
               abs(_spread_of(chosen, columns, middle) - _spread_of(x_cells, columns, middle)))
        if best is None or key < best[0]:
            best = (key, segments, chosen, x_cells)
    if best is None:
        raise _Refused(f"C_S has no centred arrangement with {cs} units")
    _, segments, chosen, x_cells = best

    cls_cells = len(middle_cls) + sum(len(band_rows[band]) for (_, band), group in segments.items() if group == "CLS")
    if (len(x_cells), len(chosen), cls_cells) != (x_count, cs, cls):
        raise _Refused("units left over after placement")
    return _Arrangement(segment, columns, upper, lower, segments, chosen, x_cells, middle_cls, snc_cells)


def plan(design):
    """Unit positions of the P half; the N half is its image through the array centre.

    Every column holds an upper and a lower segment of one top-plate net each, strapped on
    TopMetal2 to the edge. The middle row holds C_CLS on both sides and the C_SNC units at the
    centre, which leave on TopMetal2.
    """
    groups = _counts(design)
    cs, snc, cls, ci = (groups[key] for key in ("CSP", "CSNCP", "CCLSP", "CIP"))
    side = cs[0].w
    if any(cap.w != side or cap.l != side for cap in design.caps()):
        raise ArrayError(f"{design.cell}: every unit must be the same {side} um square")
    counts = Counts(len(cs), len(snc), len(cls), len(ci))
    try:
        arrangement = _arrange(counts)
    except _Refused as refused:
        raise ArrayError(f"{design.cell}: {_refusal(counts, refused)}") from None
    columns, rows = arrangement.columns, 2 * arrangement.segment + 1
    centre_left = columns // 2 - 1
    upper, lower = arrangement.upper, arrangement.lower
    segments, chosen, x_cells = arrangement.segments, arrangement.chosen, arrangement.x_cells
    middle_cls, snc_cells = arrangement.middle_cls, arrangement.snc_cells

    result = Plan(columns, rows, round(side + 2 * MIM_ENCLOSURE + METAL5_SPACE, 3), side)
    cs_names = iter(cap.name for cap in cs)
    ci_names = iter(cap.name for cap in ci)
    for c, r in sorted(x_cells, key=lambda cell: (cell[1], cell[0])):
        if (c, r) in chosen:
            result.units.append(Unit(c, r, next(cs_names), cs[0].top, cs[0].bottom))
        else:
            result.units.append(Unit(c, r, next(ci_names), ci[0].top, ci[0].bottom))
    cls_names = iter(cap.name for cap in cls)
    cls_column = {band: c for (c, band), group in segments.items() if group == "CLS"}
    cls_cells = middle_cls + [(cls_column["upper"], r) for r in upper] + [(cls_column["lower"], r) for r in lower]
    for c, r in cls_cells:
        result.units.append(Unit(c, r, next(cls_names), cls[0].top, cls[0].bottom))
    for cap, (c, r) in zip(snc, snc_cells):
        result.units.append(Unit(c, r, cap.name, cap.top, cap.bottom))

    # STRAPS
    # The upper segment of the C_SNC column joins its neighbour's on TopMetal1, which leaves
    # the C_SNC column to the TopMetal2 line of C_SNC. Upper segments leave upwards and lower
    # segments downwards, which the N half mirrors.
    nets = {"X": cs[0].top, "CLS": cls[0].top}
    for band, direction in (("upper", "up"), ("lower", "down")):
        cells = upper if band == "upper" else list(reversed(lower))
        for group in ("X", "CLS"):
            for c in sorted(c for (c, b), g in segments.items() if (b, g) == (band, group)):
                if (c, band) == (centre_left, "upper"):
                    result.bridges += [((centre_left, r), (centre_left + 1, r)) for r in upper]
                    continue
                result.straps.append(Strap(nets[group], [(c, r) for r in cells], direction))
        if band == "upper":
            result.straps.append(Strap(cls[0].top, list(reversed(middle_cls)), "left"))
    result.straps.append(Strap(snc[0].top, snc_cells, "up"))
    return result


def _arrangements(pairs, segment, middle_offset):
    """Ranks and segments of the P half as {(column, band): "X" or "CLS"}, best first.

    The P half owns two of the four segments of a column pair: both upper (A), both lower (B)
    or one whole column. Pairs that are not whole columns alternate between A and B outwards
    from the centre pair, which stays A on the summing node for the C_SNC line. One upper and
    one lower segment take the rest of C_CLS. The summing node must centre exactly, and C_CLS
    comes as near the centre as it can, in one column where possible.
    """
    columns = 2 * len(pairs)

    def offset(column):     # half pitches from the array centre
        return 2 * column - (columns - 1)

    found = []
    for kinds in itertools.product(("AB", "left", "right"), repeat=len(pairs) - 1):
        owned = []
        toggle = True
        for (left, right), kind in zip(pairs, ("AB",) + kinds):
            if kind == "AB":
                band = "upper" if toggle else "lower"
                owned += [(left, band), (right, band)]
                toggle = not toggle
            else:
                column = left if kind == "left" else right
                owned += [(column, "upper"), (column, "lower")]
        if 2 * sum(1 for _, band in owned if band == "upper") != len(owned):
            continue
        total = sum(offset(c) for c, _ in owned)
        whole = len(kinds) - kinds.count("AB")
        for up in (cell for cell in owned[2:] if cell[1] == "upper"):
            for down in (cell for cell in owned[2:] if cell[1] == "lower"):
                if total - offset(up[0]) - offset(down[0]) != 0:
                    continue
                error = abs(middle_offset + segment * (offset(up[0]) + offset(down[0])))
                segments = {cell: "CLS" if cell in (up, down) else "X" for cell in owned}
                found.append(((error, up[0] != down[0], whole), len(found), segments))
    return [(rank, segments) for rank, _, segments in sorted(found, key=lambda entry: entry[:2])]


def _cs_cells(segments, pairs, upper, lower, middle, count):
    """C_S cells of the P half in mirrored pairs of summing-node units, one pair a row, or None."""
    a_columns = [pair for pair in pairs if all(segments.get((c, "upper")) == "X" for c in pair)]
    b_columns = [pair for pair in pairs if all(segments.get((c, "lower")) == "X" for c in pair)]
    band_rows = [(r, a_columns) for r in upper if a_columns] + [(r, b_columns) for r in reversed(lower) if b_columns]
    needed = count // 2
    spare = len(band_rows) - needed
    if spare < 0:
        return None

    # Rows left out come in pairs mirrored about the middle row, so that C_S stays centred, and at
    # the distances that keep its spread in y that of the whole band
    if spare:
        distances = [d for d in range(1, len(upper) + 1)
                     if {middle + d, middle - d} <= {r for r, _ in band_rows}]
        band_square = sum((r - middle) ** 2 for r, _ in band_rows)
        options = itertools.combinations(distances, spare // 2) if spare % 2 == 0 else []
        dropped = min(options, key=lambda ds: abs(len(band_rows) * 2 * sum(d * d for d in ds) - spare * band_square),
                      default=None)
        if dropped is None:
            return None
        band_rows = [(r, column_pairs) for r, column_pairs in band_rows if abs(r - middle) not in dropped]

    # Pairs mirrored in x, so that both C_S and C_I centre
    chosen = set()
    order = [band_rows[i] for i in _spread(len(band_rows))]
    for index, (r, column_pairs) in enumerate(order):
        # The bands take turns in the order, so an even number of pairs is stepped through by
        # half the index, or every other pair would be left out
        step = index if len(column_pairs) % 2 else index // 2
        pair = column_pairs[step % len(column_pairs)]
        chosen.update({(pair[0], r), (pair[1], r)})
    if sum(r for _, r in chosen) != count * middle:
        return None
    return chosen


def _spread_of(cells, columns, middle):
    """Mean square distance of cells from the array centre, in square pitches."""
    return sum(((2 * c - (columns - 1)) / 2) ** 2 + (r - middle) ** 2 for c, r in cells) / len(cells)


def _spread(count):
    """Indices 0..count-1 in an order that alternates between the ends and the middle."""
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low += 1
        high -= 1
    return order


class _Mirrored:
    """Draws each shape of the P half and its image through the array centre."""

    def __init__(self, canvas, width, height):
        self.canvas = canvas
        self.width = width
        self.height = height
        self.shapes = []     # (layer, box in um, net)

    def box(self, layer, x1, y1, x2, y2, net, both=True):
        self._one(layer, x1, y1, x2, y2, net)
        if both:
            self._one(layer, self.width - x2, self.height - y2, self.width - x1, self.height - y1, mirror_net(net))

    def square(self, layer, x, y, size, net, both=True):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half, net, both)

    def _one(self, layer, x1, y1, x2, y2, net):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.canvas.box(layer, left, bottom, right, top)
        self.shapes.append((layer, (left, bottom, right, top), net))


def draw(design):
    """The layout of fia_caps from its Design; the top cell is design.cell."""
    design.check()
    if design.kit != "ihp-sg13g2":
        raise ArrayError(f"{design.cell}: no layout generator for the array on {design.kit}; it is drawn on "
                         "ihp-sg13g2 only")
    array = plan(design)
    pitch, side = array.pitch, array.side
    columns, rows = array.columns, array.rows
    width = (columns - 1) * pitch + side
    height = (rows - 1) * pitch + side

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(design.cell)
    canvas = Canvas(layout, top, LAYERS)
    draw2 = _Mirrored(canvas, width, height)
    unit_cell = pcell(layout, "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})

    def corner(column, row):
        return column * pitch, row * pitch

    def centre(column, row):
        x, y = corner(column, row)
        return x + side / 2, y + side / 2

    def slot_y(row, net):
        return corner(0, row)[1] + SLOT_BASE + SLOTS[net] * SLOT_PITCH

    # UNITS OF BOTH HALVES AND THE DUMMY RING
    every = []
    for unit in array.units:
        every.append(unit)
        every.append(Unit(columns - 1 - unit.column, rows - 1 - unit.row, mirror_name(unit.name),
                          mirror_net(unit.top), mirror_net(unit.bottom)))
    dummies = [Unit(c, r, "", "VSS", "VSS") for c in range(-1, columns + 1) for r in range(-1, rows + 1)
               if c in (-1, columns) or r in (-1, rows)]
    every += dummies
    positions = [(u.column, u.row) for u in every]
    if len(set(positions)) != len(positions) or len(positions) != (columns + 2) * (rows + 2):
        raise ArrayError(f"{design.cell}: the placement does not fill the {columns + 2} by {rows + 2} grid once")
    for unit in every:
        canvas.place(unit_cell, *corner(unit.column, unit.row))
        x, y = corner(unit.column, unit.row)
        draw2.shapes.append(("metal5", (x - MIM_ENCLOSURE, y - MIM_ENCLOSURE, x + side + MIM_ENCLOSURE,
                                        y + side + MIM_ENCLOSURE), unit.bottom))
        draw2.shapes.append(("mim", (x, y, x + side, y + side), unit.top))
        draw2.shapes.append(("topmetal1", (x + PAD_INSET, y + PAD_INSET, x + side - PAD_INSET, y + side - PAD_INSET),
                             unit.top))

    # CHANNEL GEOMETRY
    # Beyond the dummy row: the dummies' own TopVia1 ties, then the TopMetal1 exit pads of the
    # straps. The buses run under the dummy row, and the spines under the dummy column, except
    # the VSS spine, which collects the dummy ties left of the column.
    top_edge = rows * pitch + side + MIM_ENCLOSURE
    tie_via = top_edge + TIE_EXTENSION - TOPVIA1 / 2 - TOPVIA1_METAL5
    exit_y = tie_via + TOPVIA1 / 2 + TOPVIA1_TOP + TOPMETAL1_SPACE + TOPVIA2 / 2 + TOPVIA2_TOP
    bus_base = rows * pitch + SLOT_BASE
    channel = ["XP", "CLTP", "SNCP", "VSS", "XN", "CLTN"]

    def bus_y(net, where):
        if where == "up":
            return bus_base + channel.index(net) * BUS_PITCH
        # A bus below the array is the image of one above it
        return height - bus_y(mirror_net(net), "up")

    left_edge = -pitch - MIM_ENCLOSURE
    vss_spine = left_edge - TIE_EXTENSION - 0.6
    exit_x = vss_spine - LINE_HALF - TOPMETAL1_SPACE - TOPVIA2 / 2 - TOPVIA2_TOP
    exit_via = exit_x - EXIT_OFFSET
    spines = ["XP", "CLTP", "OUTP", "SBP", "CLBP"]     # tracks never cross the spine of their other plate
    spine_x = {"VSS": vss_spine}
    for index, net in enumerate(spines):
        spine_x[net] = -pitch + SLOT_BASE + index * SPINE_PITCH
    spine_via = {net: "via3" if net == "VSS" else "via2" for net in spine_x}
    channel_left = exit_via - TOPVIA1 / 2 - TOPVIA1_TOP - 0.5
    highest = bus_base + (len(channel) - 1) * BUS_PITCH
    lowest = height - highest
    metal3 = {}      # net -> Metal3 boxes, for the labels
    reach = {}       # (row, net) or ("bus", where, net) -> the farthest connection from the spine

    def track(net, y, x_from, x_to):
        left, right = sorted((x_from, x_to))
        draw2.box("metal3", left - 0.3, y - LINE_HALF, right + 0.3, y + LINE_HALF, net)
        metal3.setdefault(net, []).append((left - 0.3, y - LINE_HALF, right + 0.3, y + LINE_HALF))

    def extend(key, x):
        reach[key] = max(reach.get(key, x), x)

    # BOTTOM PLATES OF ACTIVE UNITS
    # Via4 in the lower Metal5 margin, a Metal4 stub up to the row's track of the net
    for unit in array.units:
        x, y = corner(unit.column, unit.row)
        stub_x = x + side / 2
        track_y = slot_y(unit.row, unit.bottom)
        via_y = y - MIM_ENCLOSURE / 2
        draw2.square("via4", stub_x, via_y, parts.VIA, unit.bottom)
        draw2.box("metal4", stub_x - LINE_HALF, via_y - LINE_HALF, stub_x + LINE_HALF, track_y + LINE_HALF, unit.bottom)
        draw2.square("via3", stub_x, track_y, parts.VIA, unit.bottom)
        extend((unit.row, unit.bottom), stub_x)

    # TOP PLATES ON TOPMETAL2
    for strap in array.straps:
        shift = SNC_SHIFT if strap.net.startswith("SNC") else 0.0
        for cell in strap.cells:
            x, y = centre(*cell)
            draw2.square("topvia2", x + shift, y, TOPVIA2, strap.net)
        x, y = centre(*strap.cells[0])
        x += shift
        if strap.exit == "left":
            end = exit_x
            draw2.box("topmetal2", end - TOPMETAL2_HALF, y - TOPMETAL2_HALF, x + TOPMETAL2_HALF, y + TOPMETAL2_HALF,
                      strap.net)
            track_y = slot_y(strap.cells[0][1], strap.net)
            _exit(draw2, (end, y), (exit_via, track_y), strap.net)
            draw2.square("via3", exit_via, track_y, parts.VIA, strap.net)
            extend((strap.cells[0][1], strap.net), exit_via)
            continue
        sign = 1 if strap.exit == "up" else -1
        end = exit_y if sign > 0 else height - exit_y
        draw2.box("topmetal2", x - TOPMETAL2_HALF, min(y, end) - TOPMETAL2_HALF, x + TOPMETAL2_HALF,
                  max(y, end) + TOPMETAL2_HALF, strap.net)
        # Further C_SNC units join the first along the middle row
        beside = [centre(*cell)[0] + shift for cell in strap.cells if cell[1] == strap.cells[0][1]]
        if len(beside) > 1:
            draw2.box("topmetal2", min(beside) - TOPMETAL2_HALF, y - TOPMETAL2_HALF, max(beside) + TOPMETAL2_HALF,
                      y + TOPMETAL2_HALF, strap.net)
        drop_x = x - sign * EXIT_OFFSET
        _exit(draw2, (x, end), (drop_x, end), strap.net)
        target = bus_y(strap.net, strap.exit)
        draw2.box("metal4", drop_x - LINE_HALF, min(end, target) - LINE_HALF, drop_x + LINE_HALF,
                  max(end, target) + LINE_HALF, strap.net)
        draw2.square("via3", drop_x, target, parts.VIA, strap.net)
        extend(("bus", strap.exit, strap.net), drop_x)
    for first, second in array.bridges:
        (x1, y), (x2, _) = centre(*first), centre(*second)
        draw2.box("topmetal1", x1, y - BRIDGE_HALF, x2, y + BRIDGE_HALF, array.units[0].top)

    # DUMMY TIES
    # Each dummy ties its plates together through a TopVia1 on a Metal5 tongue beyond its plate,
    # and its Metal5 goes down to VSS: sideways to the VSS spine, or up to the VSS bus.
    for unit in dummies:
        x, y = corner(unit.column, unit.row)
        cx, cy = centre(unit.column, unit.row)
        if unit.column == -1:
            edge = x - MIM_ENCLOSURE
            draw2.box("metal5", edge - TIE_EXTENSION, cy - TIE_HALF, edge, cy + TIE_HALF, "VSS")
            via = edge - TIE_EXTENSION + TOPVIA1 / 2 + TOPVIA1_METAL5
            draw2.square("topvia1", via, cy, TOPVIA1, "VSS")
            draw2.box("topmetal1", via - TOPVIA1 / 2 - TOPVIA1_TOP, cy - 1.0, cx, cy + 1.0, "VSS")
            margin = x - MIM_ENCLOSURE / 2
            tie_y = cy + TIE_HALF + 0.5
            draw2.square("via4", margin, tie_y, parts.VIA, "VSS")
            draw2.box("metal4", vss_spine - LINE_HALF, tie_y - LINE_HALF, margin + LINE_HALF, tie_y + LINE_HALF, "VSS")
        elif unit.row == rows:
            edge = y + side + MIM_ENCLOSURE
            draw2.box("metal5", cx - TIE_HALF, edge, cx + TIE_HALF, edge + TIE_EXTENSION, "VSS")
            draw2.square("topvia1", cx, tie_via, TOPVIA1, "VSS")
            draw2.box("topmetal1", cx - 1.0, cy, cx + 1.0, tie_via + TOPVIA1 / 2 + TOPVIA1_TOP, "VSS")
            drop_x = cx + DUMMY_DROP
            margin = y + side + MIM_ENCLOSURE / 2
            draw2.square("via4", drop_x, margin, parts.VIA, "VSS")
            target = bus_y("VSS", "up")
            draw2.box("metal4", drop_x - LINE_HALF, min(margin, target) - LINE_HALF, drop_x + LINE_HALF,
                      max(margin, target) + LINE_HALF, "VSS")
            draw2.square("via3", drop_x, target, parts.VIA, "VSS")
            extend(("bus", "up", "VSS"), drop_x)

    # ROW TRACKS
    for key, right in reach.items():
        if key[0] == "bus":
            continue
        row, net = key
        y = slot_y(row, net)
        if net == "VCM":
            track(net, y, channel_left, width / 2)
            continue
        track(net, y, spine_x[net], right)
        draw2.square(spine_via[net], spine_x[net], y, parts.VIA, net)

    # BUSES ABOVE AND BELOW
    for key, right in reach.items():
        if key[0] != "bus":
            continue
        _, where, net = key
        y = bus_y(net, where)
        if net in spine_x:
            track(net, y, spine_x[net], right)
            draw2.square(spine_via[net], spine_x[net], y, parts.VIA, net)
        else:
            track(net, y, channel_left, right)

    # SPINES
    for net, x in spine_x.items():
        metal = "metal4" if net == "VSS" else "metal2"
        draw2.box(metal, x - LINE_HALF, lowest - 0.3, x + LINE_HALF, highest + 0.3, net)

    # GUARD RING, tied to the VSS spines at its upper and lower bars
    ring_left = channel_left - RING_CLEAR
    ring_right = width - ring_left
    ring_top = exit_y + TOPVIA2 / 2 + TOPVIA2_TOP + RING_CLEAR
    ring_bottom = height - ring_top
    ring = parts.guard_ring(canvas, "nmos", ring_left, ring_bottom, ring_right, ring_top)
    tie_y = ring_top + parts.TAP / 2
    for tie_x, y in ((vss_spine, tie_y), (width - vss_spine, height - tie_y)):
        parts.via_stack(canvas, tie_x, y, "metal4")
        canvas.box("metal4", tie_x - LINE_HALF, min(y, lowest) - 0.3, tie_x + LINE_HALF, max(y, highest) + 0.3)
    canvas.box("metal3", vss_spine - 0.5, tie_y - 0.26, vss_spine + 0.5, tie_y + 0.26)
    metal3["VSS"] = [(vss_spine - 0.5, tie_y - 0.26, vss_spine + 0.5, tie_y + 0.26)]

    # LABELS, P half on the left and N half on the right
    for net in design.ports:
        source = net if net in metal3 else mirror_net(net)
        if source not in metal3:
            raise ArrayError(f"{design.cell}: port {net} has no Metal3 to carry its label")
        box = min(metal3[source], key=lambda b: (b[0], b[1]))
        left, bottom, right, top_y = box
        x, y = left + 0.35, (bottom + top_y) / 2
        if source != net:
            x, y = width - x, height - y
        canvas.box("metal3.pin", x - 0.3, y - LINE_HALF, x + 0.3, y + LINE_HALF)
        canvas.text("metal3.pin", net, x, y)

    # PLATE COUPLING
    # What one unit alone gives between its own plates is the unit's, so it is taken off the total
    pairs = [pair for pair in LIMITS_FF] + [("CLTP", "CLBP"), ("CLTN", "CLBN")]
    total = couplings(draw2.shapes, pairs)
    alone = couplings([("metal5", (-MIM_ENCLOSURE, -MIM_ENCLOSURE, side + MIM_ENCLOSURE, side + MIM_ENCLOSURE), "B"),
                       ("mim", (0, 0, side, side), "T"),
                       ("topmetal1", (PAD_INSET, PAD_INSET, side - PAD_INSET, side - PAD_INSET), "T")],
                      [("T", "B")])[("T", "B")]
    coupling = {}
    for pair in pairs:
        count = sum(1 for unit in every if unit.name and (unit.top, unit.bottom) == pair)
        coupling[pair] = (count, total[pair] - count * alone)
    return ArrayDrawing(layout, array, every, ring, coupling)


def _exit(draw2, topvia2, topvia1, net):
    """A TopMetal1 pad under the strap's end with TopVia2, and TopVia1 to a Metal5 island with Via4."""
    (x2, y2), (x1, y1) = topvia2, topvia1
    left = min(x2 - TOPVIA2 / 2 - TOPVIA2_TOP, x1 - TOPVIA1 / 2 - TOPVIA1_TOP)
    right = max(x2 + TOPVIA2 / 2 + TOPVIA2_TOP, x1 + TOPVIA1 / 2 + TOPVIA1_TOP)
    bottom = min(y2 - TOPVIA2 / 2 - TOPVIA2_TOP, y1 - TOPVIA1 / 2 - TOPVIA1_TOP)
    top = max(y2 + TOPVIA2 / 2 + TOPVIA2_TOP, y1 + TOPVIA1 / 2 + TOPVIA1_TOP)
    draw2.square("topvia2", x2, y2, TOPVIA2, net)
    draw2.box("topmetal1", left, bottom, right, top, net)
    draw2.square("topvia1", x1, y1, TOPVIA1, net)
    draw2.square("metal5", x1, y1, TOPVIA1 + 2 * TOPVIA1_METAL5, net)
    draw2.square("via4", x1, y1, parts.VIA, net)
    draw2.box("metal4", x1 - LINE_HALF, y1 - 0.26, x1 + LINE_HALF, y1 + 0.26, net)    # M4.d area


def report(drawing):
    """Wiring coupling of every plate pair of one capacitor against its limit, as Markdown lines."""
    lines = ["| plates | units | wiring coupling (fF) | per unit (fF) | limit (fF) | result |",
             "|---|---|---|---|---|---|"]
    failed = []
    for pair, (count, value) in sorted(drawing.coupling.items()):
        limit = LIMITS_FF.get(pair, LIMITS_FF.get(pair[::-1]))
        result = "no limit" if limit is None else ("ok" if value <= limit else "over")
        if result == "over":
            failed.append(pair)
        lines.append(f"| {pair[0]} to {pair[1]} | {count} | {value:.3f} | {value / max(count, 1):.4f} | "
                     f"{'' if limit is None else f'{limit:g}'} | {result} |")
    return lines, failed
