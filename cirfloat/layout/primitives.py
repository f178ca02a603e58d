"""Test cells of the own sky130A primitives: the units in a row inside their guard ring, each
terminal labelled where it lands."""

import klayout.db as db

from ..design import Cap, Mos
from . import sky130_parts as parts
from .canvas import Canvas, moved
from .floorplan import SKY130_FRAME as FRAME
from .sky130 import LAYERS, TECHNOLOGY

UNIT_GAP = 1.5        # wider than the floorplan's, so each device keeps its own pads clear
PIN = 0.2


def _label(canvas, metal, net, x, y):
    canvas.square(f"{metal}.pin", x, y, PIN)
    canvas.text(f"{metal}.pin", net, x, y)


def draw(design):
    """The layout of a primitive Design; its Layout has design.cell as the top cell."""
    design.check()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(design.cell)
    canvas = Canvas(layout, top, LAYERS)

    caps = [device for device in design.devices if isinstance(device, Cap)]
    if caps:
        x = 0.0
        for cap in caps:
            part = parts.cap_unit(layout, cap.w, cap.l)
            canvas.place(part.cell, x - part.left, -part.bottom)
            for pin, net in cap.pins.items():
                _label(canvas, "metal2", net, *moved(part.terminals[pin], x - part.left, -part.bottom))
            x += part.right - part.left + FRAME.cap_gap
        return layout

    devices = [device for device in design.devices if isinstance(device, Mos)]
    kind = devices[0].kind
    stacked = kind == "pmos"
    clear = FRAME.clear[kind]
    base = -parts.UNIT_BOTTOM
    x = 0.0
    tallest = 0.0
    for device in devices:
        part = parts.mos_unit(layout, kind, device.w, device.l, stacked=stacked)
        canvas.place(part.cell, x, base)
        for pin in ("s", "d", "g"):
            metal = "metal4" if stacked and pin != "g" else "metal2"
            _label(canvas, metal, device.pins[pin], *moved(part.terminals[pin], x, base))
        tallest = max(tallest, part.top)
        x += part.right + UNIT_GAP
    ring = parts.guard_ring(canvas, kind, -clear, -clear, x - UNIT_GAP + clear, base + tallest + clear)
    body = devices[0].b
    _label(canvas, "metal1", body, ring[0] + parts.TAP / 2, ring[1] + parts.TAP / 2)
    return layout
