"""The two-stage floorplan (architecture 5.6 and 12.2): placement and wiring shared by the
OTA (layout/ota.py) and the comparator, which is the OTA's floorplan without Rz and Cc. A
block's floorplan file names its rows and groups in a Plan and runs main(); devices.py draws
the devices, place.py the matched groups (pieces, orders, dummies, busses), guard.py their tap
rings, geom.py holds the shared geometry.

Floorplan, bottom to top: vss rail; nmos row A (the OTA: MENN MPDB MPDO, then the mirror
group M6 M7 M8 interdigitated, a dummy at both ends, in a p+ ring); channel 1; vss rail; pair
row B: the input pair M1 M2 common-centroid in two rows (ABBA over BAAB, a dummy at both ends
of each row) inside a closed p+ guard ring tied to vss by metal, then the zero resistor (Rz)
if the plan has one; channel 2; pmos row C (the OTA: MENP MENS MPDN, the load group M3 M4
interdigitated with dummies, in an n+ ring, M5); vdd rail. The bias resistor (RB) stands at
the left edge, then a vss bar and the trunks of the nets that use both channels; the Miller
capacitor (Cc), if the plan has one, stands at the right edge and its bottom plate joins the
out tracks; without it, out is a trunk like any net of both channels. Wiring: met1 inside
devices and for the rails, met2 busses over the fingers and met2 tracks in the channels, met3
stubs from a device to its channel, met4 from Rz to the top plate of Cc.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as draw  # noqa: E402  (layout/, this script's folder, is on sys.path)
import guard  # noqa: E402
from geom import (CAP_CLEAR, GAP, M2_HALF, M3_HALF, M3_PITCH, MARGIN, RAIL, TRACK_PITCH,  # noqa: E402
                  V1, V1_EXT, V2, V2_EXT, V2_M3, Layout, LayoutError, Pin, Rect, bbox, stub)
from place import Group  # noqa: E402


class Plan:
    """A block's two-stage floorplan: TITLE for the Magic script; GROUPS, the matched groups
    (name, members, rows of pieces); ROWS, the items of rows A (nmos), B (the pair's, nmos)
    and C (pmos), each a device name or a group, left to right; BIAS, the bias resistor at
    the left edge; ZERO and MILLER, the nulling resistor at the end of row B and the Miller
    capacitor at the right edge, both or neither."""

    def __init__(self, title, groups, rows, bias, zero=None, miller=None):
        if (zero is None) != (miller is None):
            raise LayoutError("a plan has both the zero resistor and the Miller capacitor, or neither")
        self.title, self.groups, self.rows = title, tuple(groups), tuple(rows)
        self.bias, self.zero, self.miller = bias, zero, miller
        # RB's ring is tied on its right side (the vss bar), Rz's at its foot (rail)
        self.ties = {bias: "viagr", **({zero: "viagb"} if zero else {})}
        self.drawn = {}   # every device as its generator draws it by default

    def check(self, devices):
        """Every device placed once, each row of its own type."""
        row_a, row_b, row_c = self.rows
        placed = names(row_a + row_b + row_c) + [n for n in (self.bias, self.zero, self.miller) if n]
        if sorted(placed) != sorted(devices):
            raise LayoutError(f"floorplan places {sorted(placed)}, the schematic has {sorted(devices)}")
        for name in names(row_a + row_b):
            if devices[name].kind != "nmos":
                raise LayoutError(f"{name} stands in an nmos row but is {devices[name].spec['model']}")
        for name in names(row_c):
            if devices[name].kind != "pmos":
                raise LayoutError(f"{name} stands in the pmos row but is {devices[name].spec['model']}")

    def build(self, devices, groups, ports):
        return build(devices, groups, self, ports)


def names(row):
    """The device names of a row, groups opened."""
    return [n for item in row for n in (item[1] if isinstance(item, tuple) else (item,))]


def main(argv, name, plan):
    return draw.main(argv, name, plan)


# ---------------------------------------------------------------- wiring


def stub_x(pin, taken, want):
    """An x on the pin's line for its met3 stub, nearest to `want`: a met3 pitch from every
    stub taken (x, net), or on the very x of a stub of the same net, which it then joins."""
    lo, hi = (pin.grow if pin.grow else (pin.x_lo, pin.x_hi))
    lo, hi = lo + V2 + V2_EXT, hi - V2 - V2_EXT
    if lo > hi:
        lo = hi = (pin.x_lo + pin.x_hi) // 2

    def free(x):
        return lo <= x <= hi and all(abs(x - t) >= M3_PITCH or (x == t and n == pin.net) for t, n in taken)

    shared = sorted((t for t, n in taken if n == pin.net and free(t)), key=lambda t: abs(t - want))
    if shared:
        return shared[0]
    for step in range(0, 4000, 2):
        for x in ((want + step, want - step) if step else (want,)):
            if free(x):
                return x
    raise LayoutError(f"{pin.dev.name}: no room for the stub of {pin.net}")


def mos_pins(d, lay, row, rail_net, rail_y):
    """Busses, gate line and rail drops of one MOS; returns its channel pins."""
    up = d.kind == "nmos"                 # nmos rows: rail below, gates above
    side = 1 if up else -1
    strips = [d.at(s) for s in d.strips]
    nf = len(strips) - 1
    y_lo, y_hi = min(s.y1 for s in strips), max(s.y2 for s in strips)
    groups = {"s": strips[0::2], "d": strips[1::2]}
    pins = []
    if nf == 1:
        # one finger: a via stack on each contact, side by side at mid height
        y = (y_lo + y_hi) // 2
        ys = {"s": y, "d": y}
    else:
        near_rail = y_lo + 4 + 32 if up else y_hi - 4 - 32
        far = y_hi - 4 - 32 if up else y_lo + 4 + 32
        if abs(far - near_rail) < 64 + 28 + 2 * 4:
            raise LayoutError(f"{d.name}: fingers too short for two busses")
        ys = {"s": near_rail, "d": far}
    for term in ("s", "d"):
        net, y = d.nets[term], ys[term]
        xs = [s.cx for s in groups[term]]
        for x in xs:
            lay.via1(x, y)
        if nf == 1:
            line = Rect(xs[0] - M2_HALF, y - M2_HALF - V2_EXT, xs[0] + M2_HALF, y + M2_HALF + V2_EXT)
        else:
            # long enough for a via2 with its 0.045 um of met2 beyond, even over one finger
            line = Rect(xs[0] - V2 - V2_EXT - 4, y - M2_HALF, xs[-1] + V2 + V2_EXT + 4, y + M2_HALF)
        lay.paint("metal2", line)
        if net == rail_net:
            for x in xs:   # drops to the rail
                lay.paint("metal2", Rect(x - M2_HALF, y, x + M2_HALF, rail_y - side * (V1 + V1_EXT)))
                lay.via1(x, rail_y)
        else:
            # the rail-side bus of a pair transistor goes to the channel behind the rail
            toward = -side if (term == "s" and nf > 1) else side
            if nf == 1:
                pins.append(Pin(d, term, net, xs[0], xs[0], y, toward, row))
            else:
                pins.append(Pin(d, term, net, line.x1, line.x2, y, toward, row))
    # gate: metal1 strap over the gate contacts, via1 at the one nearest the middle, met2 line
    gates = [d.at(g) for g in d.gates]
    strap = bbox(gates)
    lay.paint("metal1", strap)
    gy = strap.y1 + V1 if up else strap.y2 - V1
    mid = min(gates, key=lambda g: abs(g.cx - strap.cx)).cx
    lay.paint("via1", Rect(mid - V1, gy - V1, mid + V1, gy + V1))
    lay.paint("metal1", Rect(mid - V1 - V1_EXT, gy - V1, mid + V1 + V1_EXT, gy + V1))
    # the gate line may run to the device's drawn edge: a neighbour's met2 stays GAP away
    pin = Pin(d, "g", d.nets["g"], min(strap.x1, mid - V1 - V1_EXT), max(strap.x2, mid + V1 + V1_EXT), gy, side, row,
              grow=(d.box.x1, d.box.x2))
    pin.via = mid
    pins.append(pin)
    return pins


def build(devices, groups, plan, ports):
    lay = Layout()

    def item(n):
        return groups[n] if isinstance(n, tuple) else devices[n]

    A, B, C = ([item(n) for n in row] for row in plan.rows)
    dA, dB, dC = ([devices[n] for n in names(row)] for row in plan.rows)
    RB = devices[plan.bias]
    Rz, Cc = (devices[plan.zero], devices[plan.miller]) if plan.zero else (None, None)
    ends_b = [Rz] if Rz else []   # what stands at the end of row B
    # the rails are the bulk nets: one for every nfet and resistor, one for every pfet
    vss, vdd = dA[0].nets["b"], dC[0].nets["b"]
    for d in dA + dB + [RB] + ends_b:
        if d.nets["b"] != vss:
            raise LayoutError(f"{d.name}'s bulk is {d.nets['b']}, not the nmos rows' rail {vss}")
    for d in dC:
        if d.nets["b"] != vdd:
            raise LayoutError(f"{d.name}'s bulk is {d.nets['b']}, not the pmos row's rail {vdd}")

    # ---- horizontal placement: RB, the vss bar over RB's ring metal1, trunks, rows, Cc
    RB.place(0, 0)
    if len(RB.ring) != 1:
        raise LayoutError("RB's ring should have metal1 on its right side only")
    bar_x1 = RB.at(RB.ring[0]).x1
    bar_x2 = RB.at(RB.ring[0]).x2 + 120

    def row_x(devs, x0):
        x = x0
        for d in devs:
            d.place(x + (d.fixed.x1 - d.extent.x1), 0)
            x = d.box.x2 + GAP
        return x - GAP

    # nets in both channels (by a dry count over the rows)
    ch_nets = {1: set(), 2: set()}
    for d in dA:
        ch_nets[1].update(n for k, n in d.nets.items() if k != "b")
    for d in dC:
        ch_nets[2].update(n for k, n in d.nets.items() if k != "b")
    for d in dB:
        ch_nets[1].add(d.nets["s"])
        ch_nets[2].update((d.nets["d"], d.nets["g"]))
    ch_nets[1].add(RB.nets["z"])
    ch_nets[2].add(RB.nets["a"])
    if Rz:
        ch_nets[2].add(Rz.nets["a"])
    rails = {vss, vdd}
    out_net = Cc.nets["bottom"] if Cc else None   # without Cc, out is a trunk
    trunks = sorted((ch_nets[1] & ch_nets[2]) - rails - {out_net})
    trunk_x = {}
    x = bar_x2 + 100 + M3_HALF
    for net in trunks:
        trunk_x[net] = x
        x += M3_PITCH
    rows_x0 = x - M3_PITCH + M3_HALF + 200
    a_end = row_x(A, rows_x0)
    c_end = row_x(C, rows_x0)
    b_end = row_x(B, rows_x0)
    rows_end = max(a_end, c_end, b_end + sum(GAP + d.extent.x2 - d.extent.x1 for d in ends_b))
    if Rz:
        Rz.place(rows_end - (Rz.extent.x2 - Rz.fixed.x2) - (Rz.fixed.x2 - Rz.fixed.x1), 0)

    # ---- stubs. A channel holds two groups of tracks: "lo" for stubs from the row below,
    # "hi" for stubs from the row above, two track pitches apart, so that a stub from
    # below and one from above may share an x. A net in both groups of a channel gets a
    # met3 link; en and enb, in both channels, get a trunk left of the rows.
    GROUPS = ("1lo", "1hi", "2lo", "2hi")
    taken = {g: [] for g in GROUPS + ("A", "B", "C")}
    for net, x in trunk_x.items():
        for g in GROUPS:
            taken[g].append((x, net))

    # Vertical placement depends on track counts, which depend on the stubs' x only.
    # Pins are built twice: once at a trial height for x, then in place.
    def place_rows(y_a, y_b, y_c):
        for d in A:
            d.place(d.ox + d.fixed.x1, y_a)
        for d in B + ends_b:
            d.place(d.ox + d.fixed.x1, y_b)
        for d in C:
            d.place(d.ox + d.fixed.x1, y_c - (d.fixed.y2 - d.fixed.y1))

    def row_pins(scratch, ys):
        y_a, y_b, y_c = ys
        result = []
        # a group's nets leave toward the row's one channel; the pair's sources go down to
        # channel 1 (the tail), its drains and gates up to channel 2
        for d in A:
            if isinstance(d, Group):
                result += [(p, "A") for p in d.pins(scratch, "A", lambda net: 1)]
            else:
                result += [(p, "A") for p in mos_pins(d, scratch, "A", vss, y_a - RAIL // 2)]
        for d in B:
            if isinstance(d, Group):
                sources = {m.nets["s"] for m in d.members}
                result += [(p, "B") for p in d.pins(scratch, "B", lambda net: -1 if net in sources else 1)]
            else:
                result += [(p, "B") for p in mos_pins(d, scratch, "B", vss, y_b - RAIL // 2)]
        for d in C:
            if isinstance(d, Group):
                result += [(p, "C") for p in d.pins(scratch, "C", lambda net: -1)]
            else:
                result += [(p, "C") for p in mos_pins(d, scratch, "C", vdd, y_c + RAIL // 2)]
        return result

    def group_of(p, row):
        if row == "B":
            return "1hi" if p.side < 0 else "2lo"
        if p.side != (1 if row == "A" else -1):
            raise LayoutError(f"{p.dev.name}: its source {p.net} is not on the rail, and row {row} has one channel")
        return "1lo" if row == "A" else "2hi"

    # resistor heads: RB foot up into channel 1, RB head down into channel 2, Rz head up
    rb_foot, rb_head = RB.at(RB.heads[0]).cx, RB.at(RB.heads[1]).cx
    heads = [("1lo", rb_foot, RB.nets["z"]), ("2hi", rb_head, RB.nets["a"])]
    if Rz:
        rz_head = Rz.at(Rz.heads[1]).cx
        heads.append(("2lo", rz_head, Rz.nets["a"]))
    for g, x, net in heads:
        taken[g].append((x, net))
    if Rz:
        taken["B"].append((rz_head, Rz.nets["a"]))

    place_rows(0, 4000, 8000)
    trial = row_pins(Layout(), (0, 4000, 8000))
    chosen = {}
    for p, row in sorted(trial, key=lambda pr: pr[0].x_hi - pr[0].x_lo):   # short pins choose first
        g = group_of(p, row)
        want = p.via if p.via is not None else (p.x_lo + p.x_hi) // 2
        x = stub_x(p, taken[g] + taken[row], want)
        taken[g].append((x, p.net))
        taken[row].append((x, p.net))
        chosen[(p.dev.name, p.term)] = (x, g)

    # ---- tracks: per group, per net, the x range of its stubs and other ends
    ends = {g: {} for g in GROUPS}
    for p, row in trial:
        x, g = chosen[(p.dev.name, p.term)]
        ends[g].setdefault(p.net, []).append(x)
    for g, x, net in heads:
        ends[g].setdefault(net, []).append(x)
    for net, x in trunk_x.items():
        for g in GROUPS:
            if net in ends[g]:
                ends[g][net].append(x)
    # the out bar on the left edge of Cc's bottom plate joins every out track
    if Cc:
        cap_x1 = rows_end + CAP_CLEAR + 200
        Cc.place(cap_x1 + (Cc.fixed.x1 - Cc.plate.x1), 0)
        bar_cx = Cc.at(Cc.plate).x1 - 60
        for g in GROUPS:
            if out_net in ends[g]:
                ends[g][out_net].append(bar_cx)
    # links between the two groups of a channel
    links = []
    for ch in ("1", "2"):
        lo, hi = ends[ch + "lo"], ends[ch + "hi"]
        for net in sorted(set(lo) & set(hi) - set(trunk_x) - {out_net}):
            span = lo[net] + hi[net]
            both = taken[ch + "lo"] + taken[ch + "hi"]
            probe = Pin(None, "link", net, rows_x0, rows_end, 0, 0, None)
            x = None
            for t in sorted(set(span), key=lambda t: abs(t - (min(span) + max(span)) // 2)):
                try:
                    x = stub_x(probe, both, t)
                    break
                except LayoutError:
                    pass
            if x is None:
                raise LayoutError(f"no room for a link of {net} in channel {ch}")
            for g in (ch + "lo", ch + "hi"):
                taken[g].append((x, net))
                ends[g][net].append(x)
            links.append((ch, net, x))
    tracks, lanes_of = {g: {} for g in GROUPS}, {}
    for g in GROUPS:
        lanes = []   # right end of the last span on each lane
        for net, xs in sorted(ends[g].items(), key=lambda kv: min(kv[1])):
            lo, hi = min(xs), max(xs)
            for i, right in enumerate(lanes):
                if right + 2 * (V2 + V2_EXT) + 60 < lo:
                    lanes[i] = hi
                    tracks[g][net] = (i, lo, hi)
                    break
            else:
                lanes.append(hi)
                tracks[g][net] = (len(lanes) - 1, lo, hi)
        lanes_of[g] = len(lanes)

    # ---- vertical placement: in a channel, the lo lanes, one lane left empty, the hi lanes
    def channel(ch, y0):
        first_hi = lanes_of[ch + "lo"] + 1
        ys = {}
        for net, (lane, lo, hi) in tracks[ch + "lo"].items():
            ys.setdefault(ch + "lo", {})[net] = y0 + lane * TRACK_PITCH
        for net, (lane, lo, hi) in tracks[ch + "hi"].items():
            ys.setdefault(ch + "hi", {})[net] = y0 + (first_hi + lane) * TRACK_PITCH
        top = y0 + (first_hi + lanes_of[ch + "hi"] - 1) * TRACK_PITCH + M2_HALF + MARGIN
        return ys, top

    y_a = RAIL + 200
    place_rows(y_a, 0, 0)
    track_y = {g: {} for g in GROUPS}
    ys, ch1_top = channel("1", max(d.box.y2 for d in A) + MARGIN + M2_HALF)
    track_y.update(ys)
    y_b = ch1_top + RAIL + 60
    place_rows(y_a, y_b, 0)
    ys, ch2_top = channel("2", max(d.box.y2 for d in B + ends_b) + MARGIN + M2_HALF)
    track_y.update(ys)
    # the pmos row's lowest drawn shape sits on ch2_top
    y_c = ch2_top + max(d.fixed.y2 - d.extent.y1 for d in C)
    place_rows(y_a, y_b, y_c)
    if Cc:
        Cc.place(Cc.ox + Cc.fixed.x1, (y_a + y_c) // 2 - (Cc.fixed.y2 - Cc.fixed.y1) // 2)

    # ---- rails (met1), drawn over the rings' own metal1
    ring_a_top = max(d.at(r).y2 for d in A for r in d.ring)
    ring_b_top = max(d.at(r).y2 for d in B + ends_b for r in d.ring)
    ring_c_bot = min(d.at(r).y1 for d in C for r in d.ring)
    rail_a = Rect(bar_x1, y_a - RAIL, rows_end, ring_a_top)
    rail_b = Rect(bar_x1, y_b - RAIL, rows_end, ring_b_top)
    rail_c = Rect(bar_x2 + 100, ring_c_bot, rows_end, y_c + RAIL)
    for r in (rail_a, rail_b, rail_c):
        lay.paint("metal1", r)
    # pmos row: one n-well over all of it
    lay.paint("nwell", bbox([d.at(d.nwell) for d in C]))

    # ---- tap rings of the matched groups, each with metal1 on all four sides: the mirrors'
    # and the loads' on their rows' rails, then the input pair's closed p+ guard ring, tied
    # to vss by its metal1 on the pair row's rail (architecture 5.6)
    for g in (d for d in A + C if isinstance(d, Group)):
        guard.ring(lay, g.at(g.ring_line), g.tap)
    for g in (d for d in B if isinstance(d, Group)):
        guard.ring(lay, g.at(g.ring_line), "p")

    # ---- RB in the middle of the height, the vss bar over its right ring metal
    bottom, top = rail_a.y1, rail_c.y2
    RB.place(RB.ox + RB.fixed.x1, (bottom + top) // 2 - (RB.fixed.y2 - RB.fixed.y1) // 2)
    ring = RB.at(RB.ring[0])
    if ring.y1 > rail_b.y2 or ring.y2 < rail_a.y1:
        raise LayoutError("RB's ring lies beside the vss rails")
    vss_bar = Rect(bar_x1, min(rail_a.y1, ring.y1), bar_x2, max(rail_b.y2, ring.y2))
    lay.paint("metal1", vss_bar)

    # ---- the device pins in place, stubs, links, trunks and tracks
    final = row_pins(lay, (y_a, y_b, y_c))
    stubs = {}   # net: [(x, y of its via2s)] of the devices' met3 stubs
    for p, row in final:
        x, g = chosen[(p.dev.name, p.term)]
        if p.grow:   # the gate line, as long as its stub needs
            lay.paint("metal2", Rect(min(p.x_lo, x - V2 - V2_EXT), p.y - M2_HALF, max(p.x_hi, x + V2 + V2_EXT), p.y + M2_HALF))
        stub(lay, x, p.y, track_y[g][p.net], p.also)
        stubs.setdefault(p.net, []).append((x, sorted([p.y, track_y[g][p.net], *p.also])))

    def head_stack(dev, head, ty=None):
        r = dev.at(head)
        x, y = r.cx, r.cy
        lay.via1(x, y)
        lay.paint("metal2", Rect(x - M2_HALF, y - M2_HALF - V2_EXT, x + M2_HALF, y + M2_HALF + V2_EXT))
        if ty is not None:
            stub(lay, x, y, ty)
        return x, y

    head_stack(RB, RB.heads[0], track_y["1lo"][RB.nets["z"]])
    head_stack(RB, RB.heads[1], track_y["2hi"][RB.nets["a"]])
    if Rz:
        head_stack(Rz, Rz.heads[1], track_y["2lo"][Rz.nets["a"]])
        # Rz foot (nz) -> via2, via3 -> met4 -> Cc's top plate
        zx, zy = head_stack(Rz, Rz.heads[0])
        lay.via2(zx, zy)
        lay.via3(zx, zy)
        top_plate = Cc.at(Cc.top)
        if not (top_plate.y1 + 100 <= zy <= top_plate.y2 - 100):
            raise LayoutError("Rz's foot lies beside Cc's top plate, not level with it")
        lay.paint("metal4", Rect(zx - 50, zy - 50, top_plate.x1 + 400, zy + 50))

    for ch, net, x in links:
        stub(lay, x, track_y[ch + "lo"][net], track_y[ch + "hi"][net])
    for net, x in trunk_x.items():
        ys = [track_y[g][net] for g in GROUPS if net in track_y[g]]
        for y in ys:
            lay.via2(x, y)
        lay.paint("metal3", Rect(x - M3_HALF, min(ys) - V2_M3, x + M3_HALF, max(ys) + V2_M3))

    for g in GROUPS:
        for net, (lane, lo, hi) in tracks[g].items():
            y = track_y[g][net]
            lay.paint("metal2", Rect(lo - V2 - V2_EXT - 4, y - M2_HALF, hi + V2 + V2_EXT + 4, y + M2_HALF))

    # out: a met3 bar on the left edge of the bottom plate, via2 to each out track
    if Cc:
        plate = Cc.at(Cc.plate)
        ys = [track_y[g][out_net] for g in GROUPS if out_net in track_y[g]]
        lay.paint("metal3", Rect(bar_cx - 60, min(ys + [plate.y1 + 200]) - 60, plate.x1 + 20, max(ys + [plate.y1 + 200]) + 60))
        for y in ys:
            lay.via2(bar_cx, y)

    # ---- labels on drawn metal of the top cell
    label_at = {
        vdd: ("metal1", rail_c), vss: ("metal1", rail_a),
    }
    for port in ports:
        if port in label_at:
            continue
        for g in GROUPS:
            if port in tracks[g]:
                # on plain met2, midway in the widest gap between the track's via2s; a track
                # that is only a stub's end (an input) gets its label on plain met3 of the stub
                xs = sorted(set(ends[g][port]))
                gap, x = max(((b - a, (a + b) // 2) for a, b in zip(xs, xs[1:])), default=(0, None))
                y = track_y[g][port]
                if gap >= 4 * V2:
                    label_at[port] = ("metal2", Rect(x - V2, y - M2_HALF // 2, x + V2, y + M2_HALF // 2))
                    break
                gap, x, y = max((b - a, sx, (a + b) // 2) for sx, ys in stubs.get(port, []) for a, b in zip(ys, ys[1:]))
                if gap < 4 * V2:
                    raise LayoutError(f"port {port}: no plain met2 or met3 for a label")
                label_at[port] = ("metal3", Rect(x - V2, y - V2, x + V2, y + V2))
                break
        else:
            raise LayoutError(f"port {port} has no track to be labelled on")
    for port in ports:
        layer, r = label_at[port]
        lay.labels.append((port, layer, r))
    return lay
