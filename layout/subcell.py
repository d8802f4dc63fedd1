"""A block's layout placed in another block's as a subcell (architecture 12.3 and 12.5): the
integrator places the OTA's layout, drawn by the OTA's own generator, as the instance xota.

The subcell is read from the Magic cell its generator left, OUT/../CELL/CELL.mag (make builds
it first): its labels (the ports), its own shapes and those of the cells it uses, down through
every level (adc8 places the integrator, which places the OTA), each in the placing cell's
coordinates. A use line's folder (`use ota xota ../ota`) is relative to the folder of the cell
that holds it, as Magic reads it; a use without one is a cell of that same folder. Magic
places the subcell unrotated (devices.write_cell: getcell), and the placing cell's .mag names
its folder relative to its own, so that Magic finds it from there.
"""
import os
import re
from pathlib import Path

from geom import LayoutError, Placed, Rect, bbox, read_mag


def read_cell(path):
    """Layers, labels ({text: (layer, Rect)}) and uses ([(cell, instance, folder, dx, dy)],
    folder the use line's own or "") of a Magic cell. A use that is rotated or mirrored is an
    error: the reader only translates."""
    layers, _ = read_mag(path)
    text = Path(path).read_text()
    labels = {}
    for layer, x1, y1, x2, y2, name in re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", text, re.M):
        labels[name] = (layer, Rect(int(x1), int(y1), int(x2), int(y2)))
    uses = []
    for cell, inst, where, a, b, c, d, e, f in re.findall(
            r"^use (\S+)[ \t]+(\S+)[ \t]*(\S*)[^\n]*\n(?:timestamp \S+\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)",
            text, re.M):
        if (a, b, d, e) != ("1", "0", "0", "1"):
            raise LayoutError(f"{path}: {inst} is rotated or mirrored; the subcell reader only translates")
        uses.append((cell, inst, where, int(c), int(f)))
    return layers, labels, uses


def same_cell(a, b):
    """Two Magic cell files that differ at most in their timestamps: Magic keeps one cell a
    name, so cells of one name in two folders must be these."""
    def body(path):
        return [line for line in Path(path).read_text().splitlines() if not line.startswith("timestamp ")]
    return Path(a) == Path(b) or body(a) == body(b)


class Subcell(Placed):
    """The layout of block CELL as instance INST, its ports on the placing cell's NETS
    ({port: net}, from the placing block's topology.toml)."""

    def __init__(self, folder, cell, inst, nets):
        self.folder, self.cell, self.inst, self.nets = Path(folder), cell, inst, dict(nets)
        path = self.folder / f"{cell}.mag"
        if not path.exists():
            raise LayoutError(f"no {path}: its own generator makes it first (make {self.folder / cell}.gds)")
        self.own, self.labels, uses = read_cell(path)
        # every shape, the used cells' (at every level) moved into this cell's coordinates;
        # self.files: the file each cell was read from, by cell name
        self.layers = {k: list(v) for k, v in self.own.items()}
        self.files = {cell: path}
        todo = [(self.folder, use) for use in uses]
        while todo:
            folder, (used, inst, where, dx, dy) = todo.pop()
            used_path = Path(os.path.normpath((folder / where if where else folder) / f"{used}.mag"))
            if not used_path.exists():
                raise LayoutError(f"{cell}: no {used_path} for its cell {used} ({inst})")
            if used in self.files and not same_cell(self.files[used], used_path):
                raise LayoutError(f"{cell}: two cells named {used} differ ({self.files[used]} and {used_path}); "
                                  "Magic would read one for both")
            self.files.setdefault(used, used_path)
            layers, _, deeper = read_cell(used_path)
            for k, rs in layers.items():
                self.layers.setdefault(k, []).extend(r.moved(dx, dy) for r in rs)
            todo += [(used_path.parent, (c, i, w, x + dx, y + dy)) for c, i, w, x, y in deeper]
        drawn = [r for k, rs in self.layers.items() if k != "checkpaint" for r in rs]
        self.extent = bbox(drawn)
        self.fixed = self.extent
        self.ox = self.oy = 0
        for port in self.nets:
            if port not in self.labels:
                raise LayoutError(f"{path}: no label for port {port}")

    def label(self, port):
        """The layer and rectangle of a port's label, placed."""
        layer, r = self.labels[port]
        return layer, self.at(r)

    def shapes(self, layer):
        """Every rectangle of a layer, its own and its cells', placed."""
        return [self.at(r) for r in self.layers.get(layer, [])]

    def reach(self, port, layer):
        """The rectangles of LAYER joined to the port's label through metal2, via2 and metal3
        (Magic's contact tiles touch the metal tiles of both layers they join), placed."""
        start, r0 = self.labels[port]
        kinds = ("metal2", "via2", "metal3")
        if start not in kinds:
            raise LayoutError(f"{self.cell}: port {port} is labelled on {start}, not on metal2 or metal3")
        tiles = [(k, r) for k in kinds for r in self.layers.get(k, [])]
        seen = {i for i, (k, r) in enumerate(tiles) if k == start and r.touches(r0)}
        todo = list(seen)
        while todo:
            k, r = tiles[todo.pop()]
            for j, (k2, r2) in enumerate(tiles):
                if j in seen or not r.touches(r2):
                    continue
                # metal to metal of one layer, or a contact to a layer it joins
                if k == k2 or (k == "via2" and k2 != "via2") or (k2 == "via2" and k != "via2"):
                    seen.add(j)
                    todo.append(j)
        return [self.at(tiles[i][1]) for i in sorted(seen) if tiles[i][0] == layer]
