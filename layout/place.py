"""Matched groups of the layout (architecture 5.6): devices drawn as equal pieces of one
generated cell, interdigitated in rows with a dummy piece at both ends of each row, inside a
closed tap ring.

A piece is an instance of a Magic sky130 MOS cell without a guard ring (guard 0), nf fingers
of the device's own finger width and length; a device of nf fingers becomes nf / nf_piece
parallel pieces, which LVS merges back into one device (the model reads w as the total over nf
fingers, so the pieces' widths add up to the sizing file's w_um). A dummy is the same cell
with its gate, source and drain on the rail the ring carries; LVS drops such shorted devices.

Orders (common centroid, since *Operational Amplifier*, section II, offset: the random offset
adds the threshold mismatch of M1-M2 and of M3-M4, and the systematic one holds only while
the ratios of M7 and M8 to M6 hold):
  one row   the pieces mirror about the row's centre, so that every device's centroid is the
            centre (M6 M7 M8: 8 8 7 8 8 6 8 8 7 8 8; M3 M4: 4 3 3 4);
  two rows  each row mirrors about its centre, and the upper row is the lower one with the two
            devices exchanged: ABBA over BAAB for M1 M2 of four pieces each.

Wiring inside a group: every finger's source and drain contact strip (metal1) has a via1 onto
a met2 bus of its net that runs along the row; every gate's contact (metal1) has a met1 stub
and a via1 onto a met2 gate line of its net beyond the contacts. Strips on the ring's rail run
straight in metal1 onto the ring's metal1. A dummy is covered by one metal1 plate, joined to
the ring's metal1 at the row's end. Each net leaves by one met3 stub (geom.stub) from its
line farthest from the channel it goes to, joining its other lines by via2 on the way.
"""
from math import gcd

import guard
from geom import M2_HALF, V2, V2_EXT, LayoutError, Pin, Placed, Rect, bbox, components, read_mag

PIECE_GAP = 60    # between pieces' diffusions: 0.30 um (difftap.3 is 0.27)
ROW_GAP = 60      # between the gate poly of the pair's two rows: 0.30 um (poly.2 is 0.21)
SIDE = 90         # diffusion to the ring's centre line at the row ends: tap 0.365 um away
RAIL_SIDE = 96    # diffusion to the ring's centre line on the rail side (the generators' 0.48 um)
BUS_END = 36      # first bus centre from the end of the contact strips
BUS_PITCH = 100   # met2 0.28 wide, 0.22 apart
LINE_START = 50   # first gate line centre beyond the gate contacts' metal1
LINE_FAR = 90     # last gate line centre to the ring's centre line: via1 metal, 0.14 um, ring metal1
STUB_HALF = 26    # met1 from a gate contact to its line, as wide as a via1's metal


class Cell:
    """A generated piece cell as Magic saved it: where its strips, gate contacts and diffusion lie."""

    def __init__(self, path, nf, gates_up):
        layers, _ = read_mag(path)
        self.bb = bbox([r for k, rs in layers.items() if k != "checkpaint" for r in rs])   # Magic's cell bbox
        self.core = bbox([r for k, rs in layers.items() if k not in ("checkpaint", "nwell", "pwell") for r in rs])
        self.diff = bbox(layers.get("ndiff", []) + layers.get("pdiff", []))
        self.nwell = bbox(layers["nwell"]) if "nwell" in layers else None
        m1 = components(layers.get("metal1", []) + layers.get("viali", []))

        def over(kinds):
            rs = [r for k in kinds for r in layers.get(k, [])]
            return sorted((c for c in m1 if any(c.touches(r) for r in rs)), key=lambda c: (c.cx, c.cy))

        self.strips = over(("ndiffc", "pdiffc"))
        self.pads = over(("polycont",))
        if len(self.strips) != nf + 1 or len(self.pads) != nf:
            raise LayoutError(f"{path}: {len(self.strips)} contact strips and {len(self.pads)} gate contacts for nf = {nf}")
        self.s1, self.s2 = min(s.y1 for s in self.strips), max(s.y2 for s in self.strips)
        self.p1, self.p2 = min(p.y1 for p in self.pads), max(p.y2 for p in self.pads)
        if gates_up != (self.p1 > self.s2):
            raise LayoutError(f"{path}: gate contacts are not on the {'upper' if gates_up else 'lower'} side")


def mirrored_order(counts):
    """Device names in a row, mirror-symmetric about its centre: counts {name: pieces} in the
    order given; at most one odd count, whose odd piece stands in the centre. Each half
    spreads the devices evenly (largest deficit first, earlier name on a tie)."""
    odd = [n for n, c in counts.items() if c % 2]
    if len(odd) > 1:
        raise LayoutError(f"pieces {counts}: more than one odd count, no mirror-symmetric order")
    half = {n: c // 2 for n, c in counts.items()}
    total = sum(half.values())
    placed = {n: 0 for n in half}
    seq = []
    for i in range(total):
        n = max(half, key=lambda k: (half[k] * (i + 1) / total - placed[k] if total else 0, -list(half).index(k)))
        seq.append(n)
        placed[n] += 1
    return list(reversed(seq)) + odd + seq


def piece_nf(nfs, ok):
    """The largest finger count per piece that divides every device's nf and for which
    ok(counts) holds; counts are the pieces of each device."""
    g = 0
    for nf in nfs.values():
        g = gcd(g, int(nf))
    for d in range(g, 0, -1):
        if g % d == 0:
            counts = {n: int(nf) // d for n, nf in nfs.items()}
            if ok(counts):
                return d, counts
    raise LayoutError(f"no piece size splits {nfs} into a matched order")


def one_row_ok(counts):
    """Pieces that one mirror-symmetric row can hold: at most one odd count."""
    return sum(v % 2 for v in counts.values()) <= 1


def two_rows_ok(counts):
    """Pieces that two rows can hold, half of each device in each, each row mirror-symmetric."""
    return all(v % 2 == 0 for v in counts.values()) and one_row_ok({n: v // 2 for n, v in counts.items()})


class Piece:
    def __init__(self, name, device, row, x, y, nets):
        self.name, self.device, self.row = name, device, row   # device None: a dummy
        self.x, self.y = x, y                                   # cell origin in the group
        self.nets = nets                                        # strip nets left to right, then the gate net


class Group(Placed):
    """A matched group: rows of pieces inside a closed tap ring. Placed like a Device: its
    `fixed` box is the ring's centre line, its `extent` the ring's drawn extent."""

    def __init__(self, name, devices, rows, rail):
        self.name, self.members, self.nrows, self.rail = name, devices, rows, rail
        d0 = devices[0]
        self.kind = d0.kind
        for d in devices:
            s = d.spec
            if (d.kind, s["model"], s["w_finger_um"], s["l_um"]) != (d0.kind, d0.spec["model"], d0.spec["w_finger_um"], d0.spec["l_um"]):
                raise LayoutError(f"group {name}: {d.name} differs from {d0.name} in model, finger width or length")
            if abs(s["w_finger_um"] * s["nf"] - s["w_um"]) > 1e-6:
                raise LayoutError(f"{d.name}: w_finger_um * nf differs from w_um")
        nfs = {d.name: d.spec["nf"] for d in devices}
        if rows == 2:
            # each device half in each row; each row mirror-symmetric
            self.nf, counts = piece_nf(nfs, two_rows_ok)
            lower = mirrored_order({n: c // 2 for n, c in counts.items()})
            swap = {devices[0].name: devices[1].name, devices[1].name: devices[0].name}
            self.orders = [lower, [swap[n] for n in lower]]           # bottom row first
        else:
            self.nf, counts = piece_nf(nfs, one_row_ok)
            self.orders = [mirrored_order(counts)]
        self.counts = counts
        # gates face the channel: nmos single row up (channel above), pmos down; the pair's
        # lower row down, its upper row up, so the two rows' gate poly faces apart
        if rows == 2:
            self.gates_up = [False, True]
        else:
            self.gates_up = [self.kind == "nmos"]
        self.params = {}
        for up in set(self.gates_up):
            s = d0.spec
            self.params[up] = {"w": s["w_finger_um"], "l": s["l_um"], "nf": self.nf, "guard": 0,
                               "topc": int(up), "botc": int(not up)}
        self.cells = {}
        self.ox = self.oy = 0

    # ---- cells and geometry (group coordinates)

    def cell_name(self, up):
        return f"{self.name}_{'up' if up else 'down'}"

    def read(self, paths):
        for up, path in paths.items():
            self.cells[up] = Cell(path, self.nf, up)
        self.layout()

    def layout(self):
        """Pieces, lines and ring in group coordinates (the lower-left piece's cell origin
        near 0, 0)."""
        pitch = max(c.core.x2 - c.core.x1 for c in self.cells.values()) + PIECE_GAP
        self.pieces, self.rows = [], []
        y = 0
        for r, order in enumerate(self.orders):
            up = self.gates_up[r]
            c = self.cells[up]
            if r == 1:
                below = self.rows[0]
                y = below["y"] + below["cell"].core.y2 + ROW_GAP - c.core.y1
            names = [None] + order + [None]
            row = {"y": y, "cell": c, "up": up, "pieces": []}
            for i, dev in enumerate(names):
                x = i * pitch - c.core.x1
                if dev is None:
                    name = f"D{self.name}{r}{'LR'[i > 0]}"
                    nets = None
                else:
                    k = sum(1 for p in self.pieces if p.device and p.device.name == dev)
                    d = next(m for m in self.members if m.name == dev)
                    name = f"{dev}_{k}"
                    strips = [d.nets["s"] if j % 2 == 0 else d.nets["d"] for j in range(self.nf + 1)]
                    nets = strips + [d.nets["g"]]
                p = Piece(name, None if dev is None else d, r, x, y, nets)
                self.pieces.append(p)
                row["pieces"].append(p)
            self.rows.append(row)
        matched = [p for p in self.pieces if p.device]
        strips = [self.abs_cell(p, s) for p in matched for s in self.cells[self.gates_up[p.row]].strips]
        self.x_lo, self.x_hi = min(s.cx for s in strips), max(s.cx for s in strips)
        # lines of each row: busses along the strips, gate lines beyond the gate contacts
        self.lines = []        # (net, y, kind, row)
        for r, row in enumerate(self.rows):
            c, up, y0 = row["cell"], row["up"], row["y"]
            bus_nets = sorted({n for p in row["pieces"] if p.device for n in p.nets[:-1]} - {self.rail})
            gate_nets = sorted({p.nets[-1] for p in row["pieces"] if p.device})
            s_near = (c.s2 - BUS_END) if up else (c.s1 + BUS_END)
            step = -BUS_PITCH if up else BUS_PITCH
            for k, net in enumerate(bus_nets):
                yb = y0 + s_near + k * step
                if not (y0 + c.s1 + BUS_END <= yb <= y0 + c.s2 - BUS_END):
                    raise LayoutError(f"group {self.name}: fingers too short for {len(bus_nets)} busses")
                self.lines.append((net, yb, "bus", r))
            g_near = (c.p2 + LINE_START) if up else (c.p1 - LINE_START)
            step = BUS_PITCH if up else -BUS_PITCH
            for k, net in enumerate(gate_nets):
                self.lines.append((net, y0 + g_near + k * step, "gate", r))
        # ring centre line
        core = bbox([self.abs_cell(p, self.cells[self.gates_up[p.row]].core) for p in self.pieces])
        diff = bbox([self.abs_cell(p, self.cells[self.gates_up[p.row]].diff) for p in self.pieces])
        gate_ys = [y for _, y, kind, _ in self.lines if kind == "gate"]
        x1, x2 = core.x1 - SIDE, core.x2 + SIDE
        if self.nrows == 2:
            y1, y2 = min(gate_ys) - LINE_FAR, max(gate_ys) + LINE_FAR
        elif self.gates_up[0]:
            y1, y2 = diff.y1 - RAIL_SIDE, max(gate_ys) + LINE_FAR
        else:
            y1, y2 = min(gate_ys) - LINE_FAR, diff.y2 + RAIL_SIDE
        self.ring_line = Rect(x1, y1, x2, y2)
        self.fixed = self.ring_line
        self.extent = bbox([guard.outer(self.ring_line), core])
        self.tap = "p" if self.kind == "nmos" else "n"
        layer, w = guard.well(self.ring_line, self.tap)
        self.nwell = w if layer == "nwell" else None
        # the ring's metal1 on the rail side, where the row's rail is drawn (as Device.ring)
        m1 = guard.sides(self.ring_line, guard.M1_HALF)
        self.ring = [m1[0] if self.kind == "nmos" else m1[1]]

    def abs_cell(self, p, r):
        """A rectangle of piece p's cell in group coordinates."""
        return r.moved(p.x, p.y)


    def instances(self):
        """(instance name, cell key, lower-left of its Magic bbox, origin) of every piece, placed."""
        out = []
        for p in self.pieces:
            up = self.gates_up[p.row]
            bb = self.cells[up].bb
            out.append((p.name, up, self.ox + p.x + bb.x1, self.oy + p.y + bb.y1, self.ox + p.x, self.oy + p.y))
        return out

    # ---- wiring

    def pins(self, lay, row_name, side_of):
        """Paint the group's wiring into lay and return its channel pins: one per net that is
        not the rail, on its line farthest from the channel side_of(net) (+1 above, -1 below)."""
        line_x1 = self.x_lo - V2 - V2_EXT - 4
        line_x2 = self.x_hi + V2 + V2_EXT + 4
        ys = {}
        for net, y, kind, r in self.lines:
            ys.setdefault(net, []).append(self.oy + y)
            lay.paint("metal2", self.at(Rect(line_x1, y - M2_HALF, line_x2, y + M2_HALF)))
        ring = self.at(self.ring_line)
        for p in self.pieces:
            row = self.rows[p.row]
            c, up = row["cell"], row["up"]
            strips = [self.at(self.abs_cell(p, s)) for s in c.strips]
            pads = [self.at(self.abs_cell(p, g)) for g in c.pads]
            if p.device is None:
                # dummy: one metal1 plate over strips, gate and gate contacts, to the ring's end side
                plate = bbox(strips + pads)
                lay.paint("metal1", plate)
                left = p is row["pieces"][0]
                lay.paint("metal1", Rect(ring.x1 if left else plate.x2, plate.y1, plate.x1 if left else ring.x2, plate.y2))
                continue
            for s, net in zip(strips, p.nets[:-1]):
                if net == self.rail:
                    # straight onto the ring's metal1 on the rail side
                    lay.paint("metal1", Rect(s.x1, ring.y1 if up else s.y2, s.x2, s.y1 if up else ring.y2))
                    continue
                yb = self.oy + next(y for n, y, kind, r in self.lines if n == net and kind == "bus" and r == p.row)
                lay.via1(s.cx, yb)
            gate = p.nets[-1]
            yg = self.oy + next(y for n, y, kind, r in self.lines if n == gate and kind == "gate" and r == p.row)
            strap = bbox(pads)
            lay.paint("metal1", strap)
            for g in pads:
                lay.paint("metal1", Rect(g.cx - STUB_HALF, g.cy, g.cx + STUB_HALF, yg))
                lay.via1(g.cx, yg)
        out = []
        for net in sorted(ys):
            if net == self.rail:
                continue
            side = side_of(net)
            far = min(ys[net]) if side > 0 else max(ys[net])
            pin = Pin(self, net, net, self.ox + line_x1, self.ox + line_x2, far, side, row_name)
            pin.also = [y for y in ys[net] if y != far]
            out.append(pin)
        return out
