"""Geometry shared by the layout generators: rectangles in Magic internal units, the
shapes a script paints, the design rules used for vias and wires, and Magic cell reading.

Units: Magic's sky130A technology with magscale 1 2, 200 internal units per um (5 nm).
"""
import re
from pathlib import Path

UM = 200          # Magic internal units per um in sky130A (magscale 1 2: 5 nm)

# Design rules used here, in internal units (Magic's sky130A.tech, variants full)
V1 = 26           # half a via1 as Magic draws it (0.15 cut + 0.055 metal each side)
V1_EXT = 6        # via.5a / met2.5: 0.03 more metal in one direction
V2 = 28           # half a via2 (0.2 cut + 0.04 met2)
V2_EXT = 9        # via2.4a: 0.045 more met2 in one direction
V2_M3 = 33        # met3.4: met3 0.025 round a via2
V3 = 32           # half a via3 (0.2 cut + 0.06 met3)
M2_HALF = 28      # met2 bus and track half-width (0.28 um wide)
M3_HALF = 34      # met3 stub half-width (0.34 um wide)
M3_PITCH = 136    # stub to stub: 0.34 wide + 0.34 apart (met3.2 is 0.3)
TRACK_PITCH = 100 # channel tracks: 0.28 wide + 0.22 apart (met2.2 is 0.14)
GAP = 100         # between devices' drawn extents in a row
RAIL = 120        # rail width below or above the ring's own metal1
MARGIN = 80       # a row's extent to its channel's first track
CAP_CLEAR = 400   # other met3 to the MIM's capm: met3 spacing to capm is 1.34 um


class LayoutError(Exception):
    pass


def um(v):
    """Internal units to a Magic length string."""
    return f"{v / UM:.3f}um"


class Rect:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def touches(self, o):
        return self.x1 <= o.x2 and o.x1 <= self.x2 and self.y1 <= o.y2 and o.y1 <= self.y2

    def overlaps(self, o):
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2

    def union(self, o):
        return Rect(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2


def bbox(rects):
    out = rects[0]
    for r in rects[1:]:
        out = out.union(r)
    return out


def components(rects):
    """Connected groups of rectangles (touching counts), each as its bounding box."""
    groups = []
    for r in rects:
        joined = [g for g in groups if any(r.touches(x) for x in g)]
        merged = [r]
        for g in joined:
            merged.extend(g)
            groups.remove(g)
        groups.append(merged)
    return [bbox(g) for g in groups]


def read_mag(path):
    """Layers (name -> [Rect]) and properties of a Magic cell."""
    layers, props, layer = {}, {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            layer = m.group(1)
            continue
        if line.startswith("rect ") and layer:
            x1, y1, x2, y2 = map(int, line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif line.startswith("string "):
            key, _, value = line[7:].partition(" ")
            props[key] = value
    return layers, props


class Placed:
    """Placement of a drawn cell (a device, or a group of pieces): its FIXED_BBOX lower left
    goes to (fx, fy); self.fixed and self.extent are in the cell's own coordinates."""

    def at(self, r):
        """A cell rectangle in the top cell's coordinates."""
        return r.moved(self.ox, self.oy)

    def place(self, fx, fy):
        """Put the cell's FIXED_BBOX lower left at (fx, fy)."""
        self.ox, self.oy = fx - self.fixed.x1, fy - self.fixed.y1

    @property
    def box(self):
        return self.at(self.extent)


class Layout:
    def __init__(self):
        self.shapes = []     # (layer, Rect)
        self.labels = []     # (text, layer, Rect): the ports, in port order
        self.names = []      # (text, layer, Rect): inner nets named in this cell, no ports
        self.cells = []      # subcell.Subcell: other blocks' layouts placed as subcells

    def paint(self, layer, r):
        self.shapes.append((layer, r))

    def via1(self, x, y):
        """A via1 with its metal1 and met2 0.03 um longer up and down (along a finger)."""
        self.paint("via1", Rect(x - V1, y - V1, x + V1, y + V1))
        e = V1 + V1_EXT
        self.paint("metal1", Rect(x - V1, y - e, x + V1, y + e))
        self.paint("metal2", Rect(x - V1, y - e, x + V1, y + e))

    def via2(self, x, y):
        self.paint("via2", Rect(x - V2, y - V2, x + V2, y + V2))
        self.paint("metal3", Rect(x - V2_M3, y - V2_M3, x + V2_M3, y + V2_M3))

    def via3(self, x, y):
        self.paint("via3", Rect(x - V3, y - V3, x + V3, y + V3))
        self.paint("metal3", Rect(x - 50, y - 50, x + 50, y + 50))   # 0.25 um^2 for met3.6
        self.paint("metal4", Rect(x - V3 - 5, y - V3 - 5, x + V3 + 5, y + V3 + 5))


class Pin:
    """A place where a stub may land: a met2 line (x range, y) on one net."""

    def __init__(self, dev, term, net, x_lo, x_hi, y, side, row, grow=None):
        self.dev, self.term, self.net, self.x_lo, self.x_hi, self.y = dev, term, net, x_lo, x_hi, y
        self.side, self.row = side, row   # side: +1 the channel above, -1 below
        self.grow = grow                  # (lo, hi) the line may be lengthened to, or None
        self.via = None                   # x of the gate's via1, where a stub is wanted
        self.also = []                    # y of other met2 lines of the net that the stub crosses and joins


def stub(lay, x, y_pin, y_track, also=()):
    """A met3 stub from a pin's line to a channel track, with a via2 at each end and on each
    line of `also` (the same net's lines that the stub crosses)."""
    for y in (y_pin, y_track, *also):
        lay.via2(x, y)
    lay.paint("metal3", Rect(x - M3_HALF, min(y_pin, y_track) - V2_M3, x + M3_HALF, max(y_pin, y_track) + V2_M3))
