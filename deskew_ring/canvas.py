# ============================================================================
# canvas.py   rectangles with nets, written out with gdstk
# ============================================================================
from dataclasses import dataclass, field

import gdstk

from .layers import LAYERS


class LayoutError(ValueError):
    pass


def snap(value, grid):
    """value rounded up to the grid."""
    return -(-value // grid) * grid


def around(centre, size, grid):
    """Edges of a span of exactly size, on the grid, about centre."""
    low = (centre - size // 2) // grid * grid
    return low, low + size


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise LayoutError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty {self.layer} rectangle {self.x0},{self.y0} {self.x1},{self.y1}")

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str


@dataclass
class Canvas:
    """Shapes in integer nanometres."""

    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def label(self, layer, x, y, text):
        self.labels.append(Label(layer, x, y, text))

    def merge(self, other, dx=0, dy=0):
        self.rects.extend(rect.moved(dx, dy) for rect in other.rects)
        self.labels.extend(Label(item.layer, item.x + dx, item.y + dy, item.text) for item in other.labels)

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]

    def bbox(self, layers=None):
        chosen = [rect for rect in self.rects if layers is None or rect.layer in layers]
        if not chosen:
            raise LayoutError("no shapes")
        return (min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def check_grid(self, grid):
        for rect in self.rects:
            for value in (rect.x0, rect.y0, rect.x1, rect.y1):
                if value % grid:
                    raise LayoutError(f"{rect.layer} rectangle {rect} is off the {grid} nm grid")

    def to_gds(self, name, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for rect in self.rects:
            layer, datatype = LAYERS[rect.layer]
            cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                     layer=layer, datatype=datatype))
        for item in self.labels:
            layer, datatype = LAYERS[item.layer]
            cell.add(gdstk.Label(item.text, (item.x / 1000, item.y / 1000), layer=layer, texttype=datatype))
        library.write_gds(str(path))
