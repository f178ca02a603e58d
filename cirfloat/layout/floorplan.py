"""Row-and-channel floorplan: device rows with guard rings, Metal3 tracks, Metal4 spines."""

from dataclasses import dataclass, field

import klayout.db as db

from ..design import Cap, Mos, common_centroid
from ..kits import kit as lookup_kit
from .canvas import Canvas, moved

CHANNELS = ("gate_n", "main", "gate_p", "cap")
LABEL_ORDER = ("main", "gate_n", "gate_p", "cap")


@dataclass(frozen=True)
class Frame:
    """Spacings of the floorplan on one kit; the defaults are those of SG13G2."""
    track_pitch: float = 0.8
    track_half: float = 0.15
    line_half: dict = field(default_factory=lambda: {"metal2": 0.14, "metal4": 0.14})
    drop_end: float = 0.15     # drop and spine ends past the track centre
    track_end: float = 0.3     # track ends past the outermost drop
    unit_gap: float = 0.8      # active to active between units of one group
    group_gap: float = 2.5     # ring to ring; ntap1 nBuLay needs 1.5 um between rings (NBL.b)
    clear: dict = field(default_factory=lambda: {"nmos": 1.0, "pmos": 1.2})   # PMOS keeps ntap1's nBuLay 0.5 um off P+ (NBL.f)
    band_gap: float = 1.2
    spine_pitch: float = 1.0
    cap_gap: float = 3.0       # capacitor to capacitor in the capacitor row
    nwell_margin: float = 0.5


# Metal4 lines are 0.3 um at least and via2 wants 0.085 um of Metal2 past its ends (m4.1, via2.5)
SKY130_FRAME = Frame(track_half=0.2, line_half={"metal2": 0.14, "metal4": 0.17}, drop_end=0.2)


def kit_parts(kit_name):
    """The primitive module and floorplan frame of a kit."""
    kit = lookup_kit(kit_name)
    if kit.short == "ihp":
        from . import ihp_parts as parts
        from .ihp import LAYERS, TECHNOLOGY
        return parts, Frame(), LAYERS, TECHNOLOGY
    from . import sky130_parts as parts
    from .sky130 import LAYERS, TECHNOLOGY
    return parts, SKY130_FRAME, LAYERS, TECHNOLOGY


class LayoutError(RuntimeError):
    pass


@dataclass
class Unit:
    device: object
    index: int
    w: float
    l: float


@dataclass
class Placed:
    device: str
    kind: str
    group: str
    x: float         # left edge of the active
    w: float
    l: float


@dataclass
class Drawing:
    layout: object
    placed: list
    rings: list      # (kind, group, (left, bottom, right, top))


@dataclass
class Drop:
    """A vertical line from a device terminal to its net's track."""
    net: str
    channel: str
    x: float
    y: float
    metal: str       # metal2 or metal4


def _units(devices):
    """Units of one group in placement order; equal split devices go in common centroid (ABBA)."""
    if common_centroid(devices):
        half = devices[0].units // 2
        order = []
        for step in range(half):
            order += list(devices) if step % 2 == 0 else list(reversed(devices))
        order += list(reversed(order))
        seen = {}
        units = []
        for device in order:
            seen[device.name] = seen.get(device.name, 0) + 1
            units.append(Unit(device, seen[device.name] - 1, device.w / device.units, device.l))
        return units
    return [Unit(d, i, d.w / d.units, d.l) for d in devices for i in range(d.units)]


def _groups(devices, kind):
    groups = {}
    for device in devices:
        if isinstance(device, Mos) and device.kind == kind:
            groups.setdefault(device.group or device.name, []).append(device)
    return groups


def _channel_nets(design):
    nets = {name: set() for name in CHANNELS}
    for device in design.devices:
        if isinstance(device, Mos):
            nets["main"].update((device.s, device.d))
            nets["gate_n" if device.kind == "nmos" else "gate_p"].add(device.g)
        else:
            nets["cap"].update((device.top, device.bottom))
    if _groups(design.devices, "nmos"):
        nets["main"].add("VSS")
    if _groups(design.devices, "pmos"):
        nets["main"].add("VDD")
    if any(isinstance(device, Cap) for device in design.devices):
        nets["cap"].add("VSS")
    return {name: sorted(found) for name, found in nets.items()}


def draw(design):
    """The layout of a Design; its klayout Layout has design.cell as the top cell."""
    design.check()
    if design.cell != "fia_core":
        raise LayoutError(f"no layout generator for {design.cell}; the floorplan draws the FIA core only")
    parts, frame, layers, technology = kit_parts(design.kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = technology
    top = layout.create_cell(design.cell)
    canvas = Canvas(layout, top, layers)

    channel_nets = _channel_nets(design)
    tracks = {}
    for channel in CHANNELS:
        for index, net in enumerate(channel_nets[channel]):
            tracks[(channel, net)] = index
    drops = []

    def channel_height(channel):
        return max(1, len(channel_nets[channel])) * frame.track_pitch

    # VERTICAL BANDS
    bands = {}
    y = 0.0
    bands["gate_n"] = y
    y += channel_height("gate_n") + frame.band_gap
    nmos_ring_bottom = y
    nmos_base = nmos_ring_bottom + parts.TAP + frame.clear["nmos"] - parts.UNIT_BOTTOM
    nmos_groups = _groups(design.devices, "nmos")
    pmos_groups = _groups(design.devices, "pmos")

    x_right = 0.0
    rings = []
    placed = []

    # NMOS ROW
    x = 0.0
    nmos_top = nmos_ring_bottom
    for name, devices in nmos_groups.items():
        units = _units(devices)
        inner_left = x + parts.TAP
        ux = inner_left + frame.clear["nmos"]
        tallest = 0.0
        for unit in units:
            part = parts.mos_unit(layout, "nmos", unit.w, unit.l, stacked=False)
            canvas.place(part.cell, ux, nmos_base)
            placed.append(Placed(unit.device.name, "nmos", name, ux, unit.w, unit.l))
            for pin, channel in (("s", "main"), ("d", "main"), ("g", "gate_n")):
                px, py = moved(part.terminals[pin], ux, nmos_base)
                drops.append(Drop(unit.device.pins[pin], channel, px, py, "metal2"))
            tallest = max(tallest, part.top)
            ux += part.right + frame.unit_gap
        inner_right = ux - frame.unit_gap + frame.clear["nmos"]
        inner_bottom = nmos_ring_bottom + parts.TAP
        inner_top = nmos_base + tallest + frame.clear["nmos"]
        ring = parts.guard_ring(canvas, "nmos", inner_left, inner_bottom, inner_right, inner_top)
        rings.append(("nmos", name, ring))
        drops.append(Drop("VSS", "main", inner_left - parts.TAP / 2, inner_top + parts.TAP / 2, "metal2"))
        parts.via(canvas, "via1", inner_left - parts.TAP / 2, inner_top + parts.TAP / 2)
        nmos_top = max(nmos_top, ring[3])
        x = ring[2] + frame.group_gap
        x_right = max(x_right, ring[2])

    y = nmos_top + frame.band_gap
    bands["main"] = y
    y += channel_height("main") + frame.band_gap

    # PMOS ROW, mirrored so that gates face up
    pmos_ring_bottom = y
    widest = max((d.w / d.units for ds in pmos_groups.values() for d in ds), default=0.0)
    pmos_gate_line = pmos_ring_bottom + parts.TAP + frame.clear["pmos"] + widest + parts.STACK_RISE
    pmos_top = pmos_ring_bottom
    x = 0.0
    pmos_left, pmos_right = None, None
    for name, devices in pmos_groups.items():
        units = _units(devices)
        inner_left = x + parts.TAP
        ux = inner_left + frame.clear["pmos"]
        lowest = pmos_gate_line
        for unit in units:
            part = parts.mos_unit(layout, "pmos", unit.w, unit.l, stacked=True)
            canvas.place(part.cell, ux, pmos_gate_line, mirror=True)
            placed.append(Placed(unit.device.name, "pmos", name, ux, unit.w, unit.l))
            for pin, channel, metal in (("s", "main", "metal4"), ("d", "main", "metal4"), ("g", "gate_p", "metal2")):
                px, py = moved(part.terminals[pin], ux, pmos_gate_line, mirror=True)
                drops.append(Drop(unit.device.pins[pin], channel, px, py, metal))
            lowest = min(lowest, pmos_gate_line - part.top)
            ux += part.right + frame.unit_gap
        inner_right = ux - frame.unit_gap + frame.clear["pmos"]
        inner_bottom = lowest - frame.clear["pmos"]
        inner_top = pmos_gate_line - parts.UNIT_BOTTOM + frame.clear["pmos"]
        ring = parts.guard_ring(canvas, "pmos", inner_left, inner_bottom, inner_right, inner_top)
        rings.append(("pmos", name, ring))
        tie_x, tie_y = inner_left - parts.TAP / 2, inner_bottom - parts.TAP / 2
        parts.via_stack(canvas, tie_x, tie_y, "metal4")
        drops.append(Drop("VDD", "main", tie_x, tie_y, "metal4"))
        pmos_top = max(pmos_top, ring[3])
        pmos_left = ring[0] if pmos_left is None else min(pmos_left, ring[0])
        pmos_right = ring[2] if pmos_right is None else max(pmos_right, ring[2])
        x = ring[2] + frame.group_gap
        x_right = max(x_right, ring[2])
    if pmos_groups:
        margin = frame.nwell_margin
        canvas.box("nwell", pmos_left - margin, pmos_ring_bottom - margin, pmos_right + margin, pmos_top + margin)

    y = pmos_top + frame.band_gap
    bands["gate_p"] = y
    y += channel_height("gate_p") + frame.band_gap
    bands["cap"] = y
    y += channel_height("cap") + frame.band_gap

    # CAPACITOR ROW, in its own ptap ring
    caps = [d for d in design.devices if isinstance(d, Cap)]
    if caps:
        clear = frame.clear["nmos"]
        y += parts.TAP + clear
        inner_left = parts.TAP
        x = inner_left + clear
        cap_base = None
        cap_top = y
        for cap in caps:
            part = parts.cap_unit(layout, cap.w, cap.l)
            if cap_base is None:
                cap_base = y - part.bottom
            canvas.place(part.cell, x - part.left, cap_base)
            for pin in ("top", "bottom"):
                px, py = moved(part.terminals[pin], x - part.left, cap_base)
                drops.append(Drop(cap.pins[pin], "cap", px, py, "metal2"))
            cap_top = max(cap_top, cap_base + part.top)
            x += part.right - part.left + frame.cap_gap
        inner_right = x - frame.cap_gap + clear
        ring = parts.guard_ring(canvas, "nmos", inner_left, y - clear, inner_right, cap_top + clear)
        rings.append(("nmos", "capacitors", ring))
        tie_x, tie_y = inner_left - parts.TAP / 2, y - clear - parts.TAP / 2
        parts.via(canvas, "via1", tie_x, tie_y)
        drops.append(Drop("VSS", "cap", tie_x, tie_y, "metal2"))

    # TRACKS AND DROPS
    def track_y(channel, net):
        return bands[channel] + frame.track_pitch / 2 + tracks[(channel, net)] * frame.track_pitch

    spans = {}
    for drop in drops:
        key = (drop.channel, drop.net)
        ty = track_y(*key)
        low, high = sorted((drop.y, ty))
        half = frame.line_half[drop.metal]
        canvas.box(drop.metal, drop.x - half, low - frame.drop_end, drop.x + half, high + frame.drop_end)
        parts.via(canvas, "via2" if drop.metal == "metal2" else "via3", drop.x, ty)
        left, right = spans.get(key, (drop.x, drop.x))
        spans[key] = (min(left, drop.x), max(right, drop.x))

    # SPINES between the channels of one net
    by_net = {}
    for channel, net in spans:
        by_net.setdefault(net, []).append(channel)
    spine_x = x_right + 2.0
    for net in sorted(by_net):
        channels = by_net[net]
        if len(channels) < 2:
            continue
        ys = [track_y(channel, net) for channel in channels]
        half = frame.line_half["metal4"]
        canvas.box("metal4", spine_x - half, min(ys) - frame.drop_end, spine_x + half, max(ys) + frame.drop_end)
        for channel in channels:
            parts.via(canvas, "via3", spine_x, track_y(channel, net))
            left, right = spans[(channel, net)]
            spans[(channel, net)] = (min(left, spine_x), max(right, spine_x))
        spine_x += frame.spine_pitch

    for (channel, net), (left, right) in spans.items():
        ty = track_y(channel, net)
        end = frame.track_end
        canvas.box("metal3", left - end, ty - frame.track_half, max(right, left + 0.4) + end, ty + frame.track_half)

    # LABELS
    for net in list(design.ports) + list(design.labels):
        channel = next((c for c in LABEL_ORDER if (c, net) in spans), None)
        if channel is None:
            raise LayoutError(f"{design.cell}: net {net} has no track to carry its label")
        left, _ = spans[(channel, net)]
        ty = track_y(channel, net)
        if net in design.ports:
            canvas.box("metal3.pin", left - 0.3, ty - frame.track_half, left + 0.7, ty + frame.track_half)
            canvas.text("metal3.pin", net, left + 0.2, ty)
        else:
            canvas.text("metal3.text", net, left + 0.2, ty)

    return Drawing(layout, placed, rings)
