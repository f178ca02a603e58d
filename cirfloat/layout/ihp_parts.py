from .canvas import Canvas, Part
from .ihp import LAYERS, pcell

VIA = 0.19          # Via1 to Via4
TOPVIA = 0.42       # TopVia1
PAD_HALF = 0.145    # Metal1 pad round a via, 0.29 wide
STACK_HALF = 0.14   # Metal2 to Metal4 pads, 0.28 wide by 0.52 for the minimum area
STACK_HEIGHT = 0.52
SD_INSET = 0.15     # source and drain stripe centre from the active edge
GATE_Y = -0.45      # gate contact centre below the active
UNIT_BOTTOM = -0.65 # lowest edge of a unit, its gate pad
TAP = 1.0           # guard-ring bar width (NBL.a needs 1 um on ntap1)
TAP_GAP = 0.4       # between a side bar and the top or bottom bar, bridged without contacts


def via_stack(canvas, x, y, upto):
    """Vias from Metal1 at (x, y) up to the metal named by upto, with pads on the way."""
    canvas.square("via1", x, y, VIA)
    levels = [("metal2", "via2"), ("metal3", "via3"), ("metal4", "via4")]
    for metal, via in levels:
        if metal == upto:
            return
        canvas.box(metal, x - STACK_HALF, y - STACK_HEIGHT / 2, x + STACK_HALF, y + STACK_HEIGHT / 2)
        canvas.square(via, x, y, VIA)


def mos_unit(layout, kind, w, l, stacked):
    """One finger with its gate contact below the active and source/drain vias at the top.

    With stacked the source and drain vias go on to Metal4 (for PMOS rows, which reach
    the main channel on Metal4 so that their lines never meet the NMOS Metal2 lines).
    """
    if w < 0.5 or l < 0.13:
        raise ValueError(f"{kind} unit {w}/{l} is below the 0.5 um by 0.13 um that the unit frame needs")
    name = f"unit_{kind}_w{w:g}_l{l:g}".replace(".", "p")
    existing = layout.cell(name)
    length = 0.68 + l
    gate_x = 0.34 + l / 2
    via_y = w - 0.2
    terminals = {"s": (SD_INSET, via_y), "d": (length - SD_INSET, via_y), "g": (gate_x, GATE_Y)}
    if existing is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell, LAYERS)
        device = pcell(layout, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        canvas.place(device, 0, 0)

        # GATE CONTACT
        canvas.box("gatpoly", 0.34, -0.30, 0.34 + l, -0.18)
        canvas.box("gatpoly", gate_x - 0.15, -0.60, gate_x + 0.15, -0.30)
        canvas.square("cont", gate_x, GATE_Y, 0.16)
        canvas.box("metal1", gate_x - PAD_HALF, UNIT_BOTTOM, gate_x + PAD_HALF, -0.25)
        canvas.square("via1", gate_x, GATE_Y, VIA)

        # SOURCE AND DRAIN
        for pin in ("s", "d"):
            x, y = terminals[pin]
            canvas.box("metal1", x - PAD_HALF, w - 0.4, x + PAD_HALF, w)
            via_stack(canvas, x, y, "metal4" if stacked else "metal2")
    else:
        cell = existing
    top = w + 0.06 if stacked else w
    return Part(cell, terminals, 0.0, length, UNIT_BOTTOM, top)


def cap_unit(layout, w, l):
    """A cmim with its bottom plate reached at (2, -0.3) and its top plate at (5, -2.25), both on Metal2."""
    name = f"unit_cmim_w{w:g}_l{l:g}".replace(".", "p")
    bottom_x, bottom_y = 2.0, -0.3
    top_x, top_y = 5.0, -2.25
    terminals = {"bottom": (bottom_x, bottom_y), "top": (top_x, top_y)}
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell, LAYERS)
        canvas.place(pcell(layout, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}), 0, 0)

        # BOTTOM PLATE, Via4 in the Metal5 margin round the MIM
        for metal, via in (("metal4", "via4"), ("metal3", "via3"), ("metal2", "via2")):
            canvas.square(via, bottom_x, bottom_y, VIA)
            canvas.box(metal, bottom_x - STACK_HALF, bottom_y - STACK_HEIGHT / 2,
                       bottom_x + STACK_HALF, bottom_y + STACK_HEIGHT / 2)

        # TOP PLATE, a TopMetal1 tab down to a Metal5 island outside the plate
        canvas.box("topmetal1", top_x - 0.82, top_y - 0.65, top_x + 0.82, 1.0)
        canvas.square("topvia1", top_x, top_y, TOPVIA)
        canvas.square("metal5", top_x, top_y, TOPVIA + 0.2)
        for metal, via in (("metal4", "via4"), ("metal3", "via3"), ("metal2", "via2")):
            canvas.square(via, top_x, top_y, VIA)
            canvas.box(metal, top_x - STACK_HALF, top_y - STACK_HEIGHT / 2,
                       top_x + STACK_HALF, top_y + STACK_HEIGHT / 2)
    return Part(cell, terminals, -0.6, w + 0.6, top_y - 0.65, l + 0.6)


def guard_ring(canvas, kind, left, bottom, right, top):
    """ptap1 or ntap1 bars round the box, bridged at the corners; returns the ring's outer box."""
    tap = "ptap1" if kind == "nmos" else "ntap1"
    layout = canvas.layout
    width = right - left + 2 * TAP
    height = top - bottom - 2 * TAP_GAP

    def bar(w, l, x, y):
        canvas.place(pcell(layout, tap, {"w": f"{w:g}u", "l": f"{l:g}u"}), x, y)

    bar(round(width, 3), TAP, left - TAP, bottom - TAP)
    bar(round(width, 3), TAP, left - TAP, top)
    bar(TAP, round(height, 3), left - TAP, bottom + TAP_GAP)
    bar(TAP, round(height, 3), right, bottom + TAP_GAP)

    # CORNER BRIDGES
    for x in (left - TAP, right):
        for y in (bottom, top - TAP_GAP):
            canvas.box("activ", x, y, x + TAP, y + TAP_GAP)
            canvas.box("metal1", x + 0.1, y - 0.3, x + TAP - 0.1, y + TAP_GAP + 0.3)
            if kind == "nmos":
                canvas.box("psd", x - 0.03, y - 0.03, x + TAP + 0.03, y + TAP_GAP + 0.03)
    return (left - TAP, bottom - TAP, right + TAP, top + TAP)


# FLOORPLAN HOOKS
STACK_RISE = 0.06   # a stacked unit's top above its active


def via(canvas, name, x, y):
    canvas.square(name, x, y, VIA)
