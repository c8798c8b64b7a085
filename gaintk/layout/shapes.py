# Shapes on the 5 nm grid

from dataclasses import dataclass

import klayout.db as kdb

from gaintk.pdk import sky130

DBU_UM = 0.001


@dataclass(frozen=True)
class Box:
    """A rectangle in nm."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % sky130.GRID_NM:
                raise ValueError(f"{self} is off the {sky130.GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"{self} is empty")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def bound(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


class Canvas:
    """One top cell of a new layout, drawn on the kit's layers."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            layer, datatype = sky130.layers()[name]
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def rect(self, name, box):
        self.cell.shapes(self.layer(name)).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        return box

    def region(self, name, region):
        """Draw a klayout.db region, for shapes with holes."""
        self.cell.shapes(self.layer(name)).insert(region)
        return region

    def child(self, name):
        """A canvas on a new cell of the same layout, to be placed as instances."""
        child = Canvas.__new__(Canvas)
        child.layout, child.name, child._index = self.layout, name, self._index
        child.cell = self.layout.create_cell(name)
        return child

    def place(self, child, x, y, mirror=False):
        """Place a child cell with its origin at (x, y), mirrored left to right if asked."""
        trans = kdb.Trans(kdb.Trans.M90 if mirror else kdb.Trans.R0, x, y)
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(), trans))

    def pin(self, metal, text, box):
        """Draw a pin shape and its label on a metal, in the top cell."""
        self.rect(metal, box)
        self.rect(f"{metal}.pin", box)
        self.cell.shapes(self.layer(f"{metal}.label")).insert(
            kdb.Text(text, kdb.Trans(box.cx, box.cy)))

    def bbox(self):
        return self.cell.bbox()

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        # fix the library time stamps so that the same parameters give the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
