"""Own sky130A primitives in klayout.db: MOS units, MIM units, taps, guard rings and vias."""

import math

from ..kits import SKY130
from . import sky130 as rules
from .canvas import GRID, Canvas, Part
from .sky130 import LAYERS, VIAS


class PrimitiveError(ValueError):
    pass


# UNIT FRAME
TAP = 0.5             # guard-ring bar width
SD_PITCH = 0.66       # source to drain terminal, room for two Metal4 lines (m4.1, m4.2)
GATE_Y = -0.42        # gate contact centre below the active, clear of the S/D local interconnect
PAD = 0.32            # Metal1 and Metal2 pad round a stacked mcon and via1
STRIPE_HALF = rules.VIA1 / 2 + rules.M1_VIA1[0]   # Metal1 over the S/D mcons, wide enough for via1
LI_LENGTH = 0.42      # shortest S/D li1 stripe, over li.6 at the li1 width
STACK_PAD = (0.34, 0.72)   # Metal3 and Metal4 pads of a via stack, wide enough for m3.6 and m4.4a
UNIT_BOTTOM = GATE_Y - rules.LICON / 2 - rules.NPC_ENCLOSURE   # lowest edge of a unit, its npc
SD_INSET = rules.LICON_DIFF_ENCLOSURE + rules.LICON / 2
TERMINAL_DROP = SD_INSET               # S/D terminal below the top of the active
STACK_RISE = round(STACK_PAD[1] / 2 - TERMINAL_DROP, 3)   # a stacked unit's top above its active

# RING FRAME
CUT_PITCH = 0.5       # licons and mcons along a ring
CUT_CLEAR = 0.4       # closest cut centres at a corner, over licon.2 and ct.2
NWELL_MARGIN = 0.5    # nwell past an ntap ring

# MIM FRAME
PLATE_TAB = 0.4       # bottom-plate and top-plate tabs in from the plate's sides
BOTTOM_Y = -0.5       # bottom-plate via below the plate
VIA3_PITCH = 1.5      # via3 grid on the top plate


def on_grid(value):
    return round(value / GRID) * GRID


def _check_size(what, value, least):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise PrimitiveError(f"{what} = {value!r} is not a positive size")
    if value < least - 1e-9:
        raise PrimitiveError(f"{what} = {value:g} um is below the kit minimum of {least:g} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise PrimitiveError(f"{what} = {value:g} um is off the {GRID * 1000:g} nm grid")


def via(canvas, name, x, y):
    """One cut with pads on the metals below and above: the tight enclosure across, the loose one along y."""
    cut, lower, lower_enclosure, upper, upper_enclosure = VIAS[name]
    canvas.square(name, x, y, cut)
    for metal, (tight, loose) in ((lower, lower_enclosure), (upper, upper_enclosure)):
        if metal != "li1":
            canvas.box(metal, x - cut / 2 - tight, y - cut / 2 - loose, x + cut / 2 + tight, y + cut / 2 + loose)


def via_stack(canvas, x, y, upto):
    """Vias from Metal1 at (x, y) up to the metal named by upto, with pads on the way."""
    if upto not in ("metal2", "metal3", "metal4"):
        raise PrimitiveError(f"no via stack up to {upto}")
    via(canvas, "via1", x, y)
    if upto == "metal2":
        return
    via(canvas, "via2", x, y)
    canvas.box("metal3", x - STACK_PAD[0] / 2, y - STACK_PAD[1] / 2, x + STACK_PAD[0] / 2, y + STACK_PAD[1] / 2)
    if upto == "metal3":
        return
    via(canvas, "via3", x, y)
    canvas.box("metal4", x - STACK_PAD[0] / 2, y - STACK_PAD[1] / 2, x + STACK_PAD[0] / 2, y + STACK_PAD[1] / 2)


def _column(low, high, size, space):
    """Centres of cuts of size between low and high (their outer edges), from the top down."""
    pitch = size + space
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    top = on_grid(high - size / 2)
    return [on_grid(top - index * pitch) for index in range(count)]


def mos_unit(layout, kind, w, l, stacked):
    """One finger with its gate contact below the active and source/drain terminals at the top.

    With stacked the terminals go on to Metal4, as the PMOS rows need; otherwise to Metal2.
    """
    if kind not in ("nmos", "pmos"):
        raise PrimitiveError(f"kind {kind!r} is neither nmos nor pmos")
    _check_size(f"{kind} w", w, SKY130.min_w_um)
    _check_size(f"{kind} l", l, SKY130.min_l_um)
    name = f"unit_{kind}_w{w:g}_l{l:g}".replace(".", "p") + ("_stacked" if stacked else "")
    gap = on_grid(max(rules.LICON_GATE_SPACE + rules.LICON / 2, (SD_PITCH - l) / 2))
    source_x = SD_INSET
    gate_left = source_x + gap
    gate_x = gate_left + l / 2
    drain_x = on_grid(gate_left + l + gap)
    length = on_grid(drain_x + SD_INSET)
    terminal_y = on_grid(w - TERMINAL_DROP)
    terminals = {"s": (source_x, terminal_y), "d": (drain_x, terminal_y), "g": (gate_x, GATE_Y)}
    top = max(w + rules.POLY_ENDCAP, terminal_y + (STACK_PAD[1] / 2 if stacked else PAD / 2))

    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell, LAYERS)

        # ACTIVE, GATE AND IMPLANT
        canvas.box("diff", 0, 0, length, w)
        canvas.box("poly", gate_left, GATE_Y, gate_left + l, w + rules.POLY_ENDCAP)
        implant = "nsdm" if kind == "nmos" else "psdm"
        enclosure = rules.IMPLANT_ENCLOSURE
        canvas.box(implant, -enclosure, -enclosure, length + enclosure, w + enclosure)

        # GATE CONTACT
        pad = rules.LICON + 2 * rules.LICON_POLY_ENCLOSURE
        canvas.square("poly", gate_x, GATE_Y, pad)
        canvas.square("licon", gate_x, GATE_Y, rules.LICON)
        canvas.square("npc", gate_x, GATE_Y, rules.LICON + 2 * rules.NPC_ENCLOSURE)
        canvas.square("li1", gate_x, GATE_Y, pad)
        canvas.square("mcon", gate_x, GATE_Y, rules.MCON)
        canvas.square("metal1", gate_x, GATE_Y, PAD)
        canvas.square("via1", gate_x, GATE_Y, rules.VIA1)
        canvas.square("metal2", gate_x, GATE_Y, PAD)

        # SOURCE AND DRAIN
        low = rules.LICON_DIFF_ENCLOSURE
        licons = _column(low, w - rules.LICON_DIFF_ENCLOSURE, rules.LICON, rules.LICON_SPACE)
        li_top = licons[0] + rules.LICON / 2 + rules.LI_END
        li_bottom = min(licons[-1] - rules.LICON / 2 - rules.LI_END, li_top - LI_LENGTH)
        mcons = _column(li_bottom, terminal_y + rules.MCON / 2, rules.MCON, rules.MCON_SPACE)
        for x in (source_x, drain_x):
            for y in licons:
                canvas.square("licon", x, y, rules.LICON)
            canvas.box("li1", x - rules.LI_WIDTH / 2, li_bottom, x + rules.LI_WIDTH / 2, li_top)
            for y in mcons:
                canvas.square("mcon", x, y, rules.MCON)
            metal_bottom = mcons[-1] - rules.MCON / 2 - rules.M1_MCON[1]
            metal_top = terminal_y + rules.VIA1 / 2 + rules.M1_VIA1[1]
            canvas.box("metal1", x - STRIPE_HALF, metal_bottom, x + STRIPE_HALF, metal_top)
            via_stack(canvas, x, terminal_y, "metal4" if stacked else "metal2")
    return Part(cell, terminals, 0.0, length, UNIT_BOTTOM, top)


def cap_unit(layout, w, l):
    """A cap_mim_m3_1 with its bottom plate reached below the plate's left side and its top plate
    below its right side, both on Metal2."""
    _check_size("MIM w", w, rules.CAPM_WIDTH)
    _check_size("MIM l", l, rules.CAPM_WIDTH)
    for what, value in (("w", w), ("l", l)):
        if value > SKY130.cap_max_side_um + 1e-9:
            raise PrimitiveError(f"MIM {what} = {value:g} um is above the kit maximum of {SKY130.cap_max_side_um:g} um")
    if w < 2 * PLATE_TAB + 0.8:
        raise PrimitiveError(f"MIM w = {w:g} um leaves no room for both plate tabs")
    name = f"unit_mim_w{w:g}_l{l:g}".replace(".", "p")
    margin = rules.M3_CAPM
    bottom_x, bottom_y = PLATE_TAB, BOTTOM_Y
    # The top plate's Metal3 landing is a net of its own, so it keeps capm.2b_a from the bottom plate
    top_x = on_grid(w - PLATE_TAB)
    top_y = on_grid(-margin - rules.PLATE_SPACE - STACK_PAD[1] / 2 - 0.02)
    terminals = {"bottom": (bottom_x, bottom_y), "top": (top_x, top_y)}
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell, LAYERS)

        # PLATES
        canvas.box("capm", 0, 0, w, l)
        canvas.box("metal3", -margin, -margin, w + margin, l + margin)
        canvas.box("metal4", 0, 0, w, l)
        inner = rules.CAPM_VIA3 + rules.VIA3 / 2
        columns = max(1, int((w - 2 * inner) / VIA3_PITCH) + 1)
        rows = max(1, int((l - 2 * inner) / VIA3_PITCH) + 1)
        for column in range(columns):
            x = on_grid(w / 2 + (column - (columns - 1) / 2) * VIA3_PITCH)
            for row in range(rows):
                y = on_grid(l / 2 + (row - (rows - 1) / 2) * VIA3_PITCH)
                canvas.square("via3", x, y, rules.VIA3)

        # BOTTOM PLATE TAB, Metal3 down to a via2
        half = STACK_PAD[0] / 2
        canvas.box("metal3", bottom_x - half, bottom_y - 0.2, bottom_x + half, -margin)
        via(canvas, "via2", bottom_x, bottom_y)

        # TOP PLATE TAB, Metal4 down to a Metal3 landing and a via2
        canvas.box("metal4", top_x - half, top_y - STACK_PAD[1] / 2, top_x + half, 0)
        canvas.box("metal3", top_x - half, top_y - STACK_PAD[1] / 2, top_x + half, top_y + STACK_PAD[1] / 2)
        via(canvas, "via3", top_x, top_y)
        via(canvas, "via2", top_x, top_y)
    return Part(cell, terminals, -margin, w + margin, top_y - STACK_PAD[1] / 2, l + margin)


def _cuts_along(start, end, pitch):
    """Centres of cuts along a bar from start to end (its centre line), at least pitch apart."""
    length = end - start
    count = max(1, int(length / pitch + 1e-9))
    step = length / count
    return [on_grid(start + (index + 0.5) * step) for index in range(count)]


def guard_ring(canvas, kind, left, bottom, right, top):
    """A closed ptap (nmos) or ntap (pmos, with its nwell) ring round the box; returns its outer box."""
    outer = (left - TAP, bottom - TAP, right + TAP, top + TAP)
    implant = "psdm" if kind == "nmos" else "nsdm"
    # Side bars run the full height, so that every layer of the ring overlaps at the corners
    bars = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
            (outer[0], outer[1], left, outer[3]), (right, outer[1], outer[2], outer[3])]
    enclosure = rules.IMPLANT_ENCLOSURE
    inset = (TAP - rules.LICON) / 2 - rules.LI_END
    for x1, y1, x2, y2 in bars:
        canvas.box("tap", x1, y1, x2, y2)
        canvas.box(implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)
        for layer in ("li1", "metal1"):
            canvas.box(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset)
    if kind == "pmos":
        margin = NWELL_MARGIN
        canvas.box("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)

    # CONTACTS along the centre line, corners once
    middle = TAP / 2
    x_low, x_high = left - middle, right + middle
    y_low, y_high = bottom - middle, top + middle
    points = set()
    for x in _cuts_along(x_low, x_high, CUT_PITCH) + [x_low, x_high]:
        points.update({(on_grid(x), on_grid(y_low)), (on_grid(x), on_grid(y_high))})
    for y in _cuts_along(y_low, y_high, CUT_PITCH):
        points.update({(on_grid(x_low), on_grid(y)), (on_grid(x_high), on_grid(y))})
    kept = []
    for point in sorted(points):
        if all(max(abs(point[0] - x), abs(point[1] - y)) >= CUT_CLEAR for x, y in kept):
            kept.append(point)
    for x, y in kept:
        canvas.square("licon", x, y, rules.LICON)
        canvas.square("mcon", x, y, rules.MCON)
    return outer
