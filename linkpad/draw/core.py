"""Drawing core: a gdstk cell with grid-snapped rectangles, named ports and labels."""
from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk

from linkpad.pdk import L
from linkpad.rules import rule

GRID = rule("grid")


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def snap_down(v: float) -> float:
    return round(math.floor(v / GRID + 1e-6) * GRID, 6)


def snap_up(v: float) -> float:
    return round(math.ceil(v / GRID - 1e-6) * GRID, 6)


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    def union(self, o):
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))


@dataclass
class Port:
    name: str
    layer: str
    box: Box


class Cell:
    """A gdstk cell plus the ports its parent routes to."""

    def __init__(self, name: str):
        self.name = name
        self.gds = gdstk.Cell(name)
        self.ports: dict[str, list[Port]] = {}

    def rect(self, layer: str, x0, y0, x1, y1) -> Box:
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {x0},{y0},{x1},{y1}")
        ly, dt = L(layer)
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
        return Box(x0, y0, x1, y1)

    def box(self, layer: str, b: Box) -> Box:
        return self.rect(layer, b.x0, b.y0, b.x1, b.y1)

    def polygon(self, layer: str, pts):
        ly, dt = L(layer)
        self.gds.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in pts], layer=ly, datatype=dt))

    def label(self, layer: str, text: str, x, y):
        ly, dt = L(layer)
        self.gds.add(gdstk.Label(text, (snap(x), snap(y)), layer=ly, texttype=dt))

    def pin(self, metal: str, net: str, b: Box):
        """Pin shape (datatype pin) plus the net text (metal.text) LVS names nets from."""
        self.box(metal + ".pin", b)
        self.label(metal + ".text", net, b.cx, b.cy)

    def port(self, name: str, layer: str, b: Box):
        self.ports.setdefault(name, []).append(Port(name, layer, b))

    def place(self, child: "Cell", x=0.0, y=0.0, rotation=0.0, x_reflection=False, prefix=None):
        """Instantiate child; its ports come up (moved), renamed prefix.name if asked."""
        self.gds.add(gdstk.Reference(child.gds, (snap(x), snap(y)), rotation=rotation,
                                     x_reflection=x_reflection))
        if rotation or x_reflection:
            return   # ports of rotated children are not tracked
        for n, ps in child.ports.items():
            for p in ps:
                self.port(f"{prefix}.{n}" if prefix else n, p.layer, p.box.moved(snap(x), snap(y)))

    def bbox(self, layers=None) -> Box:
        polys = self.gds.get_polygons()
        if layers is not None:
            keys = {L(n) for n in layers}
            polys = [p for p in polys if (p.layer, p.datatype) in keys]
        xs = [x for p in polys for x, _ in p.points]
        ys = [y for p in polys for _, y in p.points]
        return Box(min(xs), min(ys), max(xs), max(ys))

    def p(self, name: str) -> Port:
        """The (single / first) port called name."""
        if name not in self.ports:
            raise KeyError(f"{self.name}: no port {name!r}; has {sorted(self.ports)}")
        return self.ports[name][0]


def fit(span: float, size: float, space: float, margin: float) -> tuple[int, float]:
    """How many cuts of `size` at `space` fit in `span` with `margin` each side;
    returns (n, first offset) with the array centred on the grid."""
    avail = span - 2 * margin
    if avail < size - 1e-9:
        return 0, 0.0
    n = int(math.floor((avail + space) / (size + space) + 1e-9))
    used = n * size + (n - 1) * space
    return n, snap_down(margin + (avail - used) / 2)


def write_gds(top: Cell, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top.gds, *top.gds.dependencies(True))
    lib.write_gds(str(path))
