import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..design import common_centroid
from ..kits import kit as lookup_kit
from . import ihp, sky130
from .router import RuleError, ihp_values, rule_value

SUPPLY = {"ptap": "VSS", "ntap": "VDD"}
ARRAY_GROUPS = ("c_s", "c_snc", "c_cls", "c_i")
TOLERANCE = 1e-6    # um, float noise in centroid sums
SHOWN = 5           # locations listed in a problem line

# Space beside wide lines, as (rule, layer, key of the deck's values) for the rules e and f.
# The kit's KLayout deck measures them as a separation between a metal and its own wide part,
# which finds nothing between two plain shapes, so the layout check measures them itself.
IHP_WIDE_RULES = [(f"{name}.{letter}", layer, f"{key}_{letter}")
                  for name, layer, key in (("M1", "metal1", "M1"), ("M2", "metal2", "Mn"), ("M3", "metal3", "Mn"),
                                           ("M4", "metal4", "Mn"), ("M5", "metal5", "Mn"))
                  for letter in ("e", "f")]


class CheckError(RuntimeError):
    """The layout can't be checked."""


@dataclass(frozen=True)
class Stack:
    """Layers of one kit as the check reads them, by the logical names of the kit's LAYERS."""
    layers: dict
    diffusion: str
    tap: str                # the diffusion layer itself when taps are told apart by their lack of gates
    poly: str
    contact: str            # from diffusion and poly to the first layer of metals
    metals: tuple           # conductors and their vias from the contact up
    mim: str
    mim_via: str            # from the MIM layer to its top plate
    mim_top: str
    mim_bottom: str
    ptap_implant: str
    ntap_implant: str       # empty when an ntap is any tap in the well without ptap_implant
    implant_words: str      # the layers named when a tap is neither kind
    label_datatypes: tuple
    labelled: tuple


STACKS = {
    "ihp-sg13g2": Stack(
        layers=ihp.LAYERS,
        diffusion="activ",
        tap="activ",
        poly="gatpoly",
        contact="cont",
        metals=("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
                "topvia1", "topmetal1", "topvia2", "topmetal2"),
        mim="mim",
        mim_via="vmim",
        mim_top="topmetal1",
        mim_bottom="metal5",
        ptap_implant="psd",
        ntap_implant="",
        implant_words="pSD and NWell",
        label_datatypes=(2, 25),    # MetalN.pin and MetalN.text
        labelled=("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"),
    ),
    "sky130A": Stack(
        layers=sky130.LAYERS,
        diffusion="diff",
        tap="tap",
        poly="poly",
        contact="licon",
        metals=("li1", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"),
        mim="capm",
        mim_via="via3",
        mim_top="metal4",
        mim_bottom="metal3",
        ptap_implant="psdm",
        ntap_implant="nsdm",
        implant_words="psdm, nsdm and nwell",
        label_datatypes=(16, 5),    # metN.pin and metN.label
        labelled=("metal1", "metal2", "metal3", "metal4"),
    ),
}


@dataclass
class Ring:
    kind: str            # ptap, ntap, or tap when its implant and well disagree
    box: tuple           # um
    holes: int
    net: str
    gates: int = 0
    units: int = 0
    problems: list = field(default_factory=list)

    def line(self):
        left, bottom, right, top = self.box
        verdict = "PASS" if not self.problems else "FAIL " + ", ".join(self.problems)
        return (f"ring {self.kind:4}  ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um  "
                f"holes {self.holes}  net {self.net}  encloses {self.gates} gates, {self.units} MIM  {verdict}")


@dataclass
class Group:
    name: str
    kind: str            # nmos, pmos or cap
    members: list
    units: int = 0
    centre: tuple = None
    step: tuple = None                              # um, x and y
    offsets: list = field(default_factory=list)     # (member, dx, dy) in um
    problems: list = field(default_factory=list)

    def steps(self, dx, dy):
        return max(abs(dx) / self.step[0], abs(dy) / self.step[1])

    def worst(self):
        """(member, offset in steps) of the member farthest from the centre, or None."""
        if not self.offsets or self.step is None:
            return None
        member, dx, dy = max(self.offsets, key=lambda entry: self.steps(entry[1], entry[2]))
        return member, self.steps(dx, dy)

    def line(self):
        verdict = "PASS" if not self.problems else "FAIL " + ", ".join(self.problems)
        head = f"group {self.name} ({self.kind})  members {', '.join(self.members)}  units {self.units}"
        if self.step is None:
            return f"{head}  {verdict}"
        sx, sy = self.step
        parts = [f"{member} dx {dx:+.3f} um ({dx / sx:+.3f} steps) dy {dy:+.3f} um ({dy / sy:+.3f} steps)"
                 for member, dx, dy in self.offsets]
        return (f"{head}  centre ({self.centre[0]:.3f}, {self.centre[1]:.3f}) um  "
                f"{'  '.join(parts)}  step {sx:.3f} x {sy:.3f} um  {verdict}")


@dataclass
class Report:
    cell: str
    rings: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    notes: list = field(default_factory=list)       # counts a designer wants to see
    problems: list = field(default_factory=list)    # failures outside the ring and group lines

    @property
    def passed(self):
        return (not self.problems and all(not ring.problems for ring in self.rings)
                and all(not group.problems for group in self.groups))

    @property
    def worst(self):
        """(group, member, offset in steps) farthest from its centre over every group, or None."""
        found = None
        for group in self.groups:
            entry = group.worst()
            if entry is not None and (found is None or entry[1] > found[2]):
                found = (group.name, entry[0], entry[1])
        return found

    def lines(self):
        lines = list(self.notes)
        lines += [ring.line() for ring in self.rings]
        lines += [group.line() for group in self.groups]
        if self.worst is not None:
            group, member, steps = self.worst
            lines.append(f"worst offset: {member} in {group}, {steps:.3f} steps")
        lines += [f"FAIL {problem}" for problem in self.problems]
        failed = (len(self.problems) + sum(bool(ring.problems) for ring in self.rings)
                  + sum(bool(group.problems) for group in self.groups))
        if self.passed:
            lines.append(f"{self.cell}: PASS")
        else:
            lines.append(f"{self.cell}: FAIL ({failed} failing {'line' if failed == 1 else 'lines'})")
        return lines


def read(path, cell):
    """The GDS at path, whose single top cell must be named cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise CheckError(f"{path}: top cell {', '.join(tops) or 'missing'}, expected {cell}")
    return layout


def _um(layout, value):
    return value * layout.dbu


def _centre(layout, polygon):
    centre = polygon.bbox().center()
    return (_um(layout, centre.x), _um(layout, centre.y))


def _where(points):
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in points[:SHOWN])
    return shown + (", ..." if len(points) > SHOWN else "")


def _inner_point(polygon):
    """A point inside polygon, for probing; the bbox centre of a ring falls in its hole."""
    piece = polygon.decompose_convex(db.Polygon.PO_any)[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def _pitch(values):
    """Smallest nonzero difference between values, or None."""
    ordered = sorted(values)
    gaps = [b - a for a, b in zip(ordered, ordered[1:]) if b - a > TOLERANCE]
    return min(gaps) if gaps else None


def _step(centres):
    sx = _pitch([x for x, _ in centres])
    sy = _pitch([y for _, y in centres])
    if sx is None and sy is None:
        return None
    return (sx or sy, sy or sx)


def _mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def _root(name):
    return re.sub(r"_\d+$", "", name)


class Extraction:
    """Flat geometry and KLayout's netlist of one top cell."""

    def __init__(self, layout, stack):
        self.layout = layout
        self.stack = stack
        top = layout.top_cell()
        top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.flat = {}
        self.deep = {}
        for name, (number, datatype) in stack.layers.items():
            index = layout.layer(number, datatype)
            self.flat[name] = db.Region(top.begin_shapes_rec(index))
            self.deep[name] = self.l2n.make_polygon_layer(index, name)

        # DERIVED LAYERS
        flat, deep = self.flat, self.deep
        diffusion, tap, poly = stack.diffusion, stack.tap, stack.poly
        self.gates = (flat[diffusion] & flat[poly]).merged()
        self.taps = flat[tap].merged().not_interacting(self.gates)
        self.nmos_gates = self.gates.outside(flat["nwell"])
        self.pmos_gates = self.gates.inside(flat["nwell"])
        self.stray_gates = self.gates.not_outside(flat["nwell"]).not_inside(flat["nwell"])
        self.mim = flat[stack.mim].merged()

        deep_gates = deep[diffusion] & deep[poly]
        source_drain = deep[diffusion].interacting(deep_gates) - deep[poly]
        self.tap_layer = deep[tap].not_interacting(deep_gates)
        n_diffusion = source_drain - deep["nwell"]
        p_diffusion = source_drain & deep["nwell"]
        for region, name in ((self.tap_layer, "tap_ring"), (n_diffusion, "ndiff"), (p_diffusion, "pdiff")):
            self.l2n.register(region, name)

        # DEVICES, one per drawn gate since nothing is combined
        for kind, region, sd in (("NMOS", deep_gates - deep["nwell"], n_diffusion),
                                 ("PMOS", deep_gates & deep["nwell"], p_diffusion)):
            self.l2n.register(region, kind.lower() + "_gate")
            self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                     {"SD": sd, "G": region, "P": deep[poly]})

        # MIM VIAS
        # A plate via that is also a via of the metal stack (via3 on sky130A capm) is split, and its
        # cuts on the MIM layer join the top plate only. Joining the metal below as well would short
        # the plates of every unit.
        conductors = {name: deep[name] for name in stack.metals}
        plate_via = deep[stack.mim_via]
        if stack.mim_via in conductors:
            plate_via = deep[stack.mim_via] & deep[stack.mim]
            conductors[stack.mim_via] = deep[stack.mim_via] - deep[stack.mim]
            self.l2n.register(plate_via, "plate_via")
            self.l2n.register(conductors[stack.mim_via], "stack_via")

        # CONNECTIVITY
        for region in (*conductors.values(), deep[poly], deep[stack.contact], deep[stack.mim], plate_via):
            self.l2n.connect(region)
        for lower, upper in zip(stack.metals, stack.metals[1:]):
            self.l2n.connect(conductors[lower], conductors[upper])
        for region in (self.tap_layer, n_diffusion, p_diffusion):
            self.l2n.connect(region)
            self.l2n.connect(deep[stack.contact], region)
        self.l2n.connect(deep[stack.contact], conductors[stack.metals[0]])
        self.l2n.connect(deep[stack.contact], deep[poly])
        self.l2n.connect(deep[stack.mim], plate_via)
        self.l2n.connect(plate_via, conductors[stack.mim_top])
        for metal in stack.labelled:
            number = stack.layers[metal][0]
            for datatype in stack.label_datatypes:
                labels = self.l2n.make_text_layer(layout.layer(number, datatype), f"{metal}_{datatype}")
                self.l2n.connect(conductors[metal], labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def probe(self, layer, point):
        return self.l2n.probe_net(layer, point)

    def mos_units(self):
        """(kind, x, y, source, drain, gate) of every drawn gate, names from the labels."""
        nwell = self.flat["nwell"]
        pieces = (self.gates - nwell) + (self.gates & nwell)
        centres = {(p.bbox().center().x, p.bbox().center().y) for p in pieces.each()}
        units = []
        for device in self.circuit.each_device() if self.circuit else ():
            x, y = device.trans.disp.x, device.trans.disp.y
            if (round(x / self.layout.dbu), round(y / self.layout.dbu)) not in centres:
                raise CheckError(f"device at ({x:.3f}, {y:.3f}) is not at a gate centre")
            names = [_name(device.net_for_terminal(pin)) for pin in ("S", "D", "G")]
            units.append((device.device_class().name.lower(), x, y, *names))
        return units


def _name(net):
    if net is None:
        return "none"
    return net.name or net.expanded_name()


# RULE 1, GUARD RINGS

def _tap_kind(extraction, polygon):
    flat, stack = extraction.flat, extraction.stack
    alone = db.Region(polygon)
    p_implant = flat[stack.ptap_implant]
    if not alone.outside(flat["nwell"]).is_empty() and (alone - p_implant).is_empty():
        return "ptap"
    if not alone.inside(flat["nwell"]).is_empty() and (alone & p_implant).is_empty():
        if not stack.ntap_implant or (alone - flat[stack.ntap_implant]).is_empty():
            return "ntap"
    return "tap"


def _rings(extraction, report):
    layout = extraction.layout
    holes = {"ptap": db.Region(), "ntap": db.Region()}
    for polygon in extraction.taps.each():
        kind = _tap_kind(extraction, polygon)
        net = _name(extraction.probe(extraction.tap_layer, _inner_point(polygon)))
        box = polygon.bbox()
        ring = Ring(kind, tuple(_um(layout, v) for v in (box.left, box.bottom, box.right, box.top)),
                    polygon.holes(), net)
        if kind == "tap":
            ring.problems.append(f"{extraction.stack.implant_words} match neither ptap nor ntap")
        if ring.holes != 1:
            ring.problems.append("open" if ring.holes == 0 else f"{ring.holes} holes")
        else:
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            if kind in holes:
                holes[kind] += hole
            gates = extraction.nmos_gates if kind == "ptap" else extraction.pmos_gates
            if kind != "tap":
                ring.gates = gates.inside(hole).count()
            if kind == "ptap":
                ring.units = extraction.mim.inside(hole).count()
        if kind in SUPPLY and net != SUPPLY[kind]:
            ring.problems.append(f"not tied to {SUPPLY[kind]}")
        if ring.holes == 1 and ring.gates + ring.units == 0:
            ring.problems.append("encloses nothing")
        report.rings.append(ring)
    report.rings.sort(key=lambda ring: (ring.kind, ring.box[1], ring.box[0]))

    # ENCLOSURE
    for what, region, kind in (("NMOS gates", extraction.nmos_gates, "ptap"),
                               ("PMOS gates", extraction.pmos_gates, "ntap"),
                               ("MIM units", extraction.mim, "ptap")):
        outside = region.not_inside(holes[kind].merged())
        if not outside.is_empty():
            points = sorted(_centre(layout, p) for p in outside.each())
            report.problems.append(f"{len(points)} {what} outside a closed {kind} ring: {_where(points)}")
    if not extraction.stray_gates.is_empty():
        points = sorted(_centre(layout, p) for p in extraction.stray_gates.each())
        report.problems.append(f"{len(points)} gates across an NWell edge: {_where(points)}")


# RULE 2, CENTROIDS

def _centroid_groups(design):
    groups = {}
    for device in design.mos():
        groups.setdefault((device.kind, device.group or device.name), []).append(device)
    return {key: devices for key, devices in groups.items() if common_centroid(devices)}


def _mos_groups(extraction, design, report):
    checked = _centroid_groups(design)
    if not checked:
        return
    found = {device.name: [] for devices in checked.values() for device in devices}
    ambiguous = {}
    for kind, x, y, source, drain, gate in extraction.mos_units():
        matches = [d for d in design.mos() if d.kind == kind and {d.s, d.d} == {source, drain}]
        if len(matches) > 1:
            matches = [d for d in matches if d.g == gate] or matches
        if len(matches) == 1:
            if matches[0].name in found:
                found[matches[0].name].append((x, y))
        else:
            for device in matches:
                ambiguous.setdefault(device.name, []).append((x, y))

    for (kind, name), devices in checked.items():
        group = Group(name, kind, [d.name for d in devices])
        for device in devices:
            count = len(found[device.name])
            if device.name in ambiguous:
                group.problems.append(f"{device.name} shares its nets with another device "
                                      f"at {_where(ambiguous[device.name])}")
            if count != device.units:
                group.problems.append(f"{device.name} has {count} units, {device.units} expected")
        group.units = sum(len(found[d.name]) for d in devices)
        if all(found[d.name] for d in devices):
            centres = [point for d in devices for point in found[d.name]]
            _place(group, centres, _mean(centres), _step(centres),
                   [(d.name, _mean(found[d.name])) for d in devices])
        report.groups.append(group)


def _place(group, centres, centre, step, centroids):
    if step is None:
        group.problems.append("no unit pitch")
        return
    group.centre = centre
    group.step = step
    for member, (x, y) in centroids:
        dx, dy = round(x - centre[0], 6) + 0.0, round(y - centre[1], 6) + 0.0
        group.offsets.append((member, dx, dy))
        if abs(dx) > step[0] + TOLERANCE or abs(dy) > step[1] + TOLERANCE:
            group.problems.append(f"{member} more than a step off centre")


def _cap_groups(extraction, design, report):
    array_caps = [c for c in design.caps() if c.group in ARRAY_GROUPS]
    if not array_caps:
        return
    layout = extraction.layout
    by_nets = {}
    for cap in design.caps():
        by_nets.setdefault((cap.top, cap.bottom), set()).add(_root(cap.name))
    root_group = {_root(c.name): c.group for c in array_caps}

    dummies = []
    untied = {}      # dummies whose plates sit on a net that is no supply
    found = {}
    unmatched = {}
    for polygon in extraction.mim.each():
        point = _inner_point(polygon)
        top = extraction.probe(extraction.deep[extraction.stack.mim], point)
        bottom = extraction.probe(extraction.deep[extraction.stack.mim_bottom], point)
        centre = _centre(layout, polygon)
        if top is not None and bottom is not None and top.cluster_id == bottom.cluster_id:
            dummies.append((polygon, centre))
            if _name(top) not in design.supplies:
                untied.setdefault(_name(top), []).append(centre)
            continue
        nets = (_name(top), _name(bottom))
        roots = sorted(by_nets.get(nets, ()))
        if len(roots) == 1:
            if roots[0] in root_group:
                found.setdefault(roots[0], []).append((polygon, centre))
        else:
            unmatched.setdefault((*nets, ", ".join(roots)), []).append(centre)
    if untied:
        points = sorted(point for listed in untied.values() for point in listed)
        nets = ", ".join(sorted(untied)[:SHOWN]) + (", ..." if len(untied) > SHOWN else "")
        report.problems.append(f"{len(points)} dummy units on {len(untied)} nets that are no supply ({nets}): "
                               f"{_where(points)}")
    for (top, bottom, roots), points in unmatched.items():
        reason = f"match {roots} alike" if roots else "match no Cap"
        report.problems.append(f"{len(points)} MIM units with top {top} and bottom {bottom} {reason}: "
                               f"{_where(sorted(points))}")

    units = dummies + [unit for listed in found.values() for unit in listed]
    if not units:
        report.problems.append("no MIM unit is a dummy or matches a capacitor of the array")
        return
    box = db.Box()
    for polygon, _ in units:
        box += polygon.bbox()
    centre = (_um(layout, box.center().x), _um(layout, box.center().y))
    step = _step([point for _, point in units])
    report.notes.append(f"capacitor array: {len(units)} MIM units, {len(dummies)} dummies, "
                        f"centre ({centre[0]:.3f}, {centre[1]:.3f}) um")

    members = {}
    for cap in array_caps:
        members.setdefault(_root(cap.name), []).append(cap)
    checked = [(root, [root]) for root in members]
    for name in ARRAY_GROUPS:
        roots = [root for root in members if root_group[root] == name]
        if roots:
            checked.append((name, roots))
    for name, roots in checked:
        group = Group(name, "cap", roots)
        for root in roots:
            count = len(found.get(root, []))
            if count != len(members[root]):
                group.problems.append(f"{root} has {count} units, {len(members[root])} expected")
        centres = [point for root in roots for _, point in found.get(root, [])]
        group.units = len(centres)
        if centres:
            _place(group, centres, centre, step, [("+".join(roots), _mean(centres))])
        report.groups.append(group)


# RULE 3, SPACE BESIDE WIDE LINES

@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float    # um
    width: float    # a line wider than this needs the space
    run: float      # over a parallel run longer than this


def wide_rules(kit, deck=None):
    """The kit's wide-line space rules, read from its KLayout deck's values (deck: another file).
    Only SG13G2 has them in the layout check."""
    if kit != "ihp-sg13g2":
        return []
    try:
        values, source = ihp_values(deck)
        return [WideRule(name, layer, rule_value(values, key, source), rule_value(values, f"{key}_w", source),
                         rule_value(values, f"{key}_cr", source)) for name, layer, key in IHP_WIDE_RULES]
    except RuleError as error:
        raise CheckError(str(error)) from None


def _wide_gaps(region, rule, dbu):
    """Centres of the gaps under rule.space beside a part of region wider than rule.width."""
    metal = region.merged()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.edges().separation_check(metal.edges() & wide.edges(), round(rule.space / dbu), False,
                                           db.Metrics.Projection, None, round(rule.run / dbu) + 1, None)
    centres = set()
    for pair in pairs.each():
        points = (pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2)
        centres.add((round(sum(p.x for p in points) / 4 * dbu, 3), round(sum(p.y for p in points) / 4 * dbu, 3)))
    return sorted(centres, key=lambda point: (point[1], point[0]))


def _wide_spaces(extraction, rules, report):
    failing = 0
    for rule in rules:
        gaps = _wide_gaps(extraction.flat[rule.layer], rule, extraction.layout.dbu)
        if gaps:
            failing += 1
            report.problems.append(f"{rule.name}: {len(gaps)} {'gap' if len(gaps) == 1 else 'gaps'} under "
                                   f"{rule.space:g} um beside a line wider "
                                   f"than {rule.width:g} um over more than {rule.run:g} um: {_where(gaps)}")
    if rules:
        report.notes.append(f"space beside wide lines: {len(rules)} rules of the kit "
                            f"({rules[0].name} to {rules[-1].name}), {failing} failing")
    else:
        report.notes.append("space beside wide lines: no rule of this kit in the layout check")


def check(layout, design, deck=None):
    """Rings, centroids and wide-line space of a Layout against its Design; raises CheckError when it
    can't check. deck: the kit's rule values from another file."""
    if design.kit not in STACKS:
        raise CheckError(f"the layout check knows {' and '.join(STACKS)} only, not {design.kit}")
    if not design.devices:
        raise CheckError(f"{design.cell} has no devices to check")
    # Work on a copy because the extraction flattens the top cell.
    extraction = Extraction(layout.dup(), STACKS[design.kit])
    if extraction.taps.is_empty():
        raise CheckError(f"{design.cell}: no tap diffusion, so no guard ring, in the layout")
    if design.mos() and extraction.gates.is_empty():
        raise CheckError(f"{design.cell}: no MOS gate in the layout")
    if design.caps() and extraction.mim.is_empty():
        raise CheckError(f"{design.cell}: no MIM unit in the layout")

    rules = wide_rules(design.kit, deck)
    report = Report(design.cell)
    report.notes.append(
        f"{design.cell}: {extraction.nmos_gates.count()} NMOS and {extraction.pmos_gates.count()} PMOS "
        f"gates, {extraction.mim.count()} MIM units, {extraction.taps.count()} tap polygons")
    _rings(extraction, report)
    _mos_groups(extraction, design, report)
    _cap_groups(extraction, design, report)
    _wide_spaces(extraction, rules, report)
    return report


def check_file(path, design, deck=None):
    return check(read(path, design.cell), design, deck)


def run(cell, kit, sizes, gds, cells):
    """The check-layout command; 0 when every rule holds, 1 when one fails, 2 when it can't run."""
    try:
        if kit not in STACKS:
            raise CheckError(f"check-layout knows the {' and '.join(STACKS)} layers only; kit {kit!r} is refused")
        if cell not in cells:
            raise CheckError(f"unknown cell {cell!r}; known cells: {', '.join(sorted(cells))}")
        short = lookup_kit(kit).short
        design = cells[cell](kit, sizes or f"build/integrator_{short}/predicted.yaml").check()
        report = check_file(gds or f"build/gds/{short}/{cell}.gds", design)
    except Exception as error:  # noqa: BLE001  a check that stops is reported, never passed
        print(f"cirfloat: check-layout {cell}: {error}", file=sys.stderr)
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1
