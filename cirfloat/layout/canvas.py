from dataclasses import dataclass

import klayout.db as db

GRID = 0.005


def dbu(value):
    """um to database units on the 5 nm grid."""
    steps = round(value / GRID)
    return int(steps * 5)


@dataclass
class Part:
    """A drawn primitive and where its terminals are."""
    cell: object
    terminals: dict     # pin -> (x, y) in the part's own frame
    left: float
    right: float
    bottom: float
    top: float


class Canvas:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = self.layers[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((dbu(x1), dbu(x2)))
        bottom, top = sorted((dbu(y1), dbu(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty {layer} box at ({x1}, {y1}) ({x2}, {y2})")
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, label, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(label, db.Trans(dbu(x), dbu(y))))

    def place(self, child, x, y, mirror=False):
        rotation = db.Trans.M0 if mirror else db.Trans.R0
        trans = db.Trans(rotation, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans


def moved(point, x, y, mirror=False):
    px, py = point
    return (px + x, (-py if mirror else py) + y)
