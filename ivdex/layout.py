import datetime
import math
from dataclasses import dataclass, field

import gdstk

from . import tech

EPOCH = datetime.datetime(2020, 1, 1)


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.x0},{self.y0} {self.x1},{self.y1}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % tech.GRID_NM:
                raise ValueError(f"{self.layer} edge {value} nm is off the {tech.GRID_NM} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    def moved(self, dx=0, dy=0):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def grown(self, by):
        return Rect(self.layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by, self.net)

    def on(self, layer, net=None):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1, net if net is not None else self.net)

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def distance(self, other):
        """Euclidean distance between the two rectangles (0 where they touch)."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)


def connected(shapes):
    """Map the id of each shape to a label shared by every shape that it touches, directly or not."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, first in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            if first.touches(shapes[j]):
                parent[root(i)] = root(j)
    return {id(shape): root(i) for i, shape in enumerate(shapes)}


def gap_box(first, second):
    """The region between two rectangles that do not touch."""
    if first.x1 < second.x0 or second.x1 < first.x0:
        x0, x1 = sorted((min(first.x1, second.x1), max(first.x0, second.x0)))
    else:
        x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
    if first.y1 < second.y0 or second.y1 < first.y0:
        y0, y1 = sorted((min(first.y1, second.y1), max(first.y0, second.y0)))
    else:
        y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
    return x0, y0, x1, y1


def covered(box, shapes):
    """True when the union of shapes covers the box (x0, y0, x1, y1), which must not be empty."""
    x0, y0, x1, y1 = box
    if x1 <= x0 or y1 <= y0:
        return False
    pieces = [box]
    for shape in shapes:
        pieces = [part for piece in pieces for part in subtract(piece, shape)]
        if not pieces:
            return True
    return False


def subtract(piece, shape):
    """What is left of the box piece (x0, y0, x1, y1) outside shape, in at most four boxes."""
    a0, b0, a1, b1 = piece
    if a1 <= shape.x0 or shape.x1 <= a0 or b1 <= shape.y0 or shape.y1 <= b0:
        return [piece]
    out = []
    if a0 < shape.x0:
        out.append((a0, b0, shape.x0, b1))
    if shape.x1 < a1:
        out.append((shape.x1, b0, a1, b1))
    c0, c1 = max(a0, shape.x0), min(a1, shape.x1)
    if b0 < shape.y0:
        out.append((c0, b0, c1, shape.y0))
    if shape.y1 < b1:
        out.append((c0, shape.y1, c1, b1))
    return out


@dataclass
class Label:
    layer: str
    x: int
    y: int
    text: str


@dataclass
class Port:
    name: str
    direction: str
    use: str


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    log: list = field(default_factory=list)

    def add(self, *rects):
        self.shapes.extend(rects)

    def on(self, layer, net=None):
        return [r for r in self.shapes if r.layer == layer and (net is None or r.net == net)]

    def nets(self, layer):
        return sorted({r.net for r in self.shapes if r.layer == layer and r.net})

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.name)
        for rect in sorted(self.shapes):
            gds_layer, datatype = tech.layer(rect.layer)
            top.add(gdstk.rectangle((tech.um(rect.x0), tech.um(rect.y0)), (tech.um(rect.x1), tech.um(rect.y1)),
                                    layer=gds_layer, datatype=datatype))
        for label in self.labels:
            gds_layer, texttype = tech.layer(label.layer)
            top.add(gdstk.Label(label.text, (tech.um(label.x), tech.um(label.y)), layer=gds_layer, texttype=texttype))
        # fixed timestamp so that a rebuilt GDS equals the last one
        library.write_gds(str(path), timestamp=EPOCH)


def close_gaps(rects):
    """Fill each gap narrower than poly.2 between poly pieces of one contact: with the strip between
    them where they face each other across at least the least width, else with their hull."""
    rects = list(rects)
    space, width = tech.rule("poly.2"), tech.rule("poly.1a")
    changed = True
    while changed:
        changed = False
        for i, first in enumerate(rects):
            for second in rects[i + 1:]:
                if not 0 < first.distance(second) < space or covered(gap_box(first, second), rects):
                    continue
                x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
                y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
                if x1 - x0 >= width:
                    fill = Rect("poly", x0, min(first.y1, second.y1), x1, max(first.y0, second.y0), first.net)
                elif y1 - y0 >= width:
                    fill = Rect("poly", min(first.x1, second.x1), y0, max(first.x0, second.x0), y1, first.net)
                else:
                    fill = Rect("poly", min(first.x0, second.x0), min(first.y0, second.y0),
                                max(first.x1, second.x1), max(first.y1, second.y1), first.net)
                if fill in rects:
                    continue
                rects.append(fill)
                changed = True
                break
            if changed:
                break
    return rects
