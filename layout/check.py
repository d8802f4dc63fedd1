"""Own layout checks of a block (architecture 5.6 and 12.5, design review case R2-1), in KLayout
Python on the GDS alone: nothing is taken from the generator.

    python layout/check.py NAME build/NAME/NAME.gds

The input pair's two devices and the labels of their gates' nets come from the [pair] table
of designs/NAME/block.toml (the OTA: M1 = inn, M2 = inp).

Prints a line per check, 'ok CHECK: ...', or 'MISS CHECK: ...' once for each miss; exit
status 1 on any miss. A check that can't run (no GDS, no top cell, a label or a layer
missing) is a miss too.

  guard ring  every diffusion of the pair (M1 and M2) lies inside the hole of a closed p+ tap ring
  centroid    the area-weighted centroids of the two devices' gate areas coincide within
              0.01 um on both axes (Operational Amplifier, section II: random offset)
  dummies     the nearest gate beyond each end of each row of a matched group is a dummy:
              its gate, source and drain all on one rail
  vss trace   (R2-1) traced through metal, contacts and vias only, every p+ tap (the pair's
              guard ring, every nmos tap ring) and every nmos source strap joined to a p+
              tap reaches the vss label; diffusion, well and substrate join nothing here
  vdd trace   the same for every n-well tap and the vdd label

Each device of the pair is the gates whose poly is wired to its label (architecture 2.2: M1
gate = inn). A matched group is the input pair, or a current mirror: the gates on one
net with a diode-connected gate among them (gate and drain on that net), of one type.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowgm.designs import DesignError, load_block  # noqa: E402

# sky130 GDS layers (drawing), and the purposes that hold labels
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
NEEDED = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm")
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LABEL_PURPOSES = (5, 16)
RAILS = ("vss", "vdd")
CENTROID_TOL_UM = 0.01


class CantRun(Exception):
    pass


class Checker:
    def __init__(self, path, pair):
        """PAIR: {device: label} of the input pair's two devices, in order."""
        if len(pair) != 2:
            raise CantRun(f"the input pair must be two devices, not {', '.join(pair) or 'none'}")
        self.pair = dict(pair)
        self.pair_name = "/".join(self.pair)
        self.lines, self.misses = [], 0
        path = Path(path)
        if not path.is_file():
            raise CantRun(f"no GDS at {path}")
        self.ly = db.Layout()
        try:
            self.ly.read(str(path))
        except RuntimeError as err:
            raise CantRun(f"{path} can't be read: {err}")
        tops = self.ly.top_cells()
        if len(tops) != 1:
            raise CantRun(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.top.flatten(True)            # one circuit: nets compare by cluster id
        self.um = self.ly.dbu
        missing = [f"{n} ({'/'.join(map(str, LAYERS[n]))})" for n in NEEDED if self.ly.find_layer(*LAYERS[n]) is None]
        if missing:
            raise CantRun(f"{path} has no layer {', '.join(missing)}")
        self.flat = {n: self.region(n) for n in LAYERS}
        self.labels = self.read_labels()
        for name in (*self.pair.values(), *RAILS):
            if name not in self.labels:
                raise CantRun(f"no label {name} on li or metal in the top cell")
        # two nets views: 'wire' (poly and licon with the metals, for gates and terminals),
        # 'metal' (li to met5 with their vias only, for the rails: R2-1)
        self.wire, self.wire_layers = self.extract(["poly", "licon"] + STACK, [("poly", "licon"), ("licon", "li")])
        self.metal, self.metal_layers = self.extract(STACK, [])

    # ---- reading

    def region(self, name):
        li = self.ly.find_layer(*LAYERS[name])
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li)).merged()

    def read_labels(self):
        """{text: [(metal layer name, DPoint)]} for every label on li or a metal."""
        out = {}
        for name in METALS:
            ln, _ = LAYERS[name]
            for dt in LABEL_PURPOSES + (20,):
                li = self.ly.find_layer(ln, dt)
                if li is None:
                    continue
                for s in self.top.shapes(li).each():
                    if s.is_text():
                        d = s.dtext.trans.disp
                        out.setdefault(s.text_string, []).append((name, db.DPoint(d.x, d.y)))
        return out

    def extract(self, names, extra):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.top, []))
        regs = {}
        for n in names:
            li = self.ly.find_layer(*LAYERS[n])
            regs[n] = l2n.make_layer(li, n) if li is not None else l2n.make_layer(n)
            l2n.connect(regs[n])
        for a, b in zip(STACK, STACK[1:]):
            if a in regs and b in regs:
                l2n.connect(regs[a], regs[b])
        for a, b in extra:
            l2n.connect(regs[a], regs[b])
        l2n.extract_netlist()
        return l2n, regs

    def net_at(self, view, layer, point):
        l2n, regs = (self.wire, self.wire_layers) if view == "wire" else (self.metal, self.metal_layers)
        return l2n.probe_net(regs[layer], point)

    def label_net(self, view, text):
        """The net under a label: the first of its places that lies on its metal."""
        for layer, p in self.labels[text]:
            net = self.net_at(view, layer, p)
            if net is not None:
                return net
        raise CantRun(f"label {text} lies on no {self.labels[text][0][0]} shape")

    def net_shapes(self, view, net, layer):
        l2n, regs = (self.wire, self.wire_layers) if view == "wire" else (self.metal, self.metal_layers)
        return l2n.shapes_of_net(net, regs[layer], True)

    # ---- output

    def ok(self, check, text):
        self.lines.append(f"ok {check}: {text}")

    def miss(self, check, text):
        self.lines.append(f"MISS {check}: {text}")
        self.misses += 1

    def where(self, box):
        c = box.center()
        return f"({c.x * self.um:.3f}, {c.y * self.um:.3f}) um"

    # ---- devices seen in the GDS

    def devices(self):
        """Every gate (poly over diffusion) with its type, gate net and source/drain nets."""
        f = self.flat
        self.ptap = (f["tap"] & f["psdm"]) - f["nwell"]
        self.ntap = f["tap"] & f["nsdm"]
        sd = f["diff"] - f["poly"]
        gates = []
        for poly in (f["poly"] & f["diff"]).each():
            box = poly.bbox()
            kind = "n" if not db.Region(poly).inside(f["nsdm"]).is_empty() else "p"
            gnet = self.net_at("wire", "poly", db.DPoint(box.center().x * self.um, box.center().y * self.um))
            sds = []
            for s in sd.interacting(db.Region(poly.sized(1))).each():
                cuts = f["licon"].interacting(db.Region(s))
                net = None
                for cut in cuts.each():
                    c = cut.bbox().center()
                    net = self.net_at("wire", "licon", db.DPoint(c.x * self.um, c.y * self.um))
                    break
                sds.append((s, net))
            gates.append({"poly": poly, "box": box, "kind": kind, "gate": gnet, "sd": sds})
        return gates

    # ---- the checks

    def run(self):
        f = self.flat
        gates = self.devices()
        rail = {r: self.label_net("wire", r) for r in RAILS}
        rail_id = {r: n.cluster_id for r, n in rail.items()}
        for g in gates:
            g["dummy"] = self.is_dummy(g, rail_id)
        pair = {}
        for dev, text in self.pair.items():
            nid = self.label_net("wire", text).cluster_id
            pair[dev] = [g for g in gates if g["gate"] is not None and g["gate"].cluster_id == nid]
            if not pair[dev]:
                raise CantRun(f"no gate is wired to the label {text} ({dev})")
        rings = self.check_ring(pair)
        self.check_centroid(pair)
        self.check_dummies(gates, pair)
        self.check_rails(gates, rings)

    def is_dummy(self, g, rail_id):
        if g["gate"] is None or not g["sd"]:
            return False
        ids = {g["gate"].cluster_id} | {n.cluster_id if n is not None else None for _, n in g["sd"]}
        return len(ids) == 1 and ids <= set(rail_id.values())

    def check_ring(self, pair):
        """Closed p+ rings round every diffusion of the pair; returns the ring polygons."""
        f = self.flat
        holes = []   # (ring polygon, hole region)
        for ring in self.ptap.each():
            for h in range(ring.holes()):
                holes.append((ring, db.Region(db.Polygon(list(ring.each_point_hole(h))))))
        used, bad = [], 0
        for dev, gs in pair.items():
            diffs = f["diff"].interacting(db.Region([g["poly"] for g in gs]))
            for d in diffs.each():
                inside = [ring for ring, hole in holes if (db.Region(d) - hole).is_empty()]
                if not inside:
                    self.miss("guard ring", f"the diffusion of {dev} at {self.where(d.bbox())} has no closed p+ guard ring around it")
                    bad += 1
                for ring in inside:
                    if all(ring != u for u in used):
                        used.append(ring)
        if not bad:
            n = sum(f["diff"].interacting(db.Region([g["poly"] for g in gs])).count() for gs in pair.values())
            a, b = self.pair
            self.ok("guard ring", f"{len(used)} closed p+ ring round all {n} diffusions of {a} and {b}, "
                    + ", ".join(f"{self.box_um(r.bbox())}" for r in used))
        return used

    def box_um(self, b):
        u = self.um
        return f"({b.left * u:.3f}, {b.bottom * u:.3f}) to ({b.right * u:.3f}, {b.top * u:.3f}) um"

    def check_centroid(self, pair):
        cs = {}
        for dev, gs in pair.items():
            area = sx = sy = 0.0
            for g in gs:
                a, cx, cy = centroid(g["poly"])
                area += a
                sx += a * cx
                sy += a * cy
            cs[dev] = (sx / area * self.um, sy / area * self.um, area * self.um ** 2, len(gs))
        d1, d2 = self.pair
        (x1, y1, a1, n1), (x2, y2, a2, n2) = cs[d1], cs[d2]
        dx, dy = abs(x1 - x2), abs(y1 - y2)
        text = (f"{d1} ({n1} gates, {a1:.3f} um2) at ({x1:.4f}, {y1:.4f}) um, {d2} ({n2} gates, {a2:.3f} um2) at "
                f"({x2:.4f}, {y2:.4f}) um: apart {dx:.4f} um in x, {dy:.4f} um in y (limit {CENTROID_TOL_UM} um)")
        over = [axis for axis, d in (("x", dx), ("y", dy)) if d > CENTROID_TOL_UM]
        if over:
            self.miss("centroid", f"{text}: over the limit in {' and '.join(over)}")
        else:
            self.ok("centroid", text)

    def groups(self, gates, pair):
        """Matched groups: (name, gates). The pair, then each mirror: the non-dummy gates of
        one type on a gate net that is also the drain net of one of them."""
        out = [(f"input pair {self.pair_name}", [g for dev in self.pair for g in pair[dev]])]
        seen = set()
        for g in gates:
            if g["dummy"] or g["gate"] is None:
                continue
            gid = g["gate"].cluster_id
            if (gid, g["kind"]) in seen:
                continue
            if any(n is not None and n.cluster_id == gid for _, n in g["sd"]):
                members = [h for h in gates if not h["dummy"] and h["gate"] is not None
                           and h["gate"].cluster_id == gid and h["kind"] == g["kind"]]
                drains = {n.cluster_id for h in members for _, n in h["sd"] if n is not None}
                if len(drains) > 2:   # a mirror: its shared source and more than one drain
                    seen.add((gid, g["kind"]))
                    out.append((f"{g['kind']}mos mirror with its diode at {self.where(g['box'])}", members))
        return out

    def check_dummies(self, gates, pair):
        for name, members in self.groups(gates, pair):
            rows = []
            for g in sorted(members, key=lambda g: g["box"].bottom):
                for row in rows:
                    if g["box"].bottom < row["top"] and row["bottom"] < g["box"].top:
                        row["gates"].append(g)
                        row["bottom"], row["top"] = min(row["bottom"], g["box"].bottom), max(row["top"], g["box"].top)
                        break
                else:
                    rows.append({"gates": [g], "bottom": g["box"].bottom, "top": g["box"].top})
            for row in rows:
                kind = row["gates"][0]["kind"]
                line = sorted((g for g in gates if g["kind"] == kind and g["box"].bottom < row["top"]
                               and row["bottom"] < g["box"].top), key=lambda g: g["box"].center().x)
                ids = [i for i, g in enumerate(line) if any(g is m for m in row["gates"])]
                lo, hi = min(ids), max(ids)
                y = (row["bottom"] + row["top"]) / 2 * self.um
                found = []
                for end, i in (("left", lo - 1), ("right", hi + 1)):
                    if 0 <= i < len(line) and line[i]["dummy"]:
                        found.append(f"{end} at {self.where(line[i]['box'])}")
                    else:
                        self.miss("dummies", f"{name}: no dummy at the {end} end of its row at y = {y:.3f} um")
                if len(found) == 2:
                    self.ok("dummies", f"{name}, row at y = {y:.3f} um ({len(row['gates'])} gates): dummy {found[0]}, {found[1]}")

    def check_rails(self, gates, rings):
        f = self.flat
        licon = f["licon"]
        for rail, taps, what in (("vss", self.ptap, "p+ tap"), ("vdd", self.ntap, "n-well tap")):
            check = f"{rail} trace"
            before = self.misses
            net = self.label_net("metal", rail)
            li = self.net_shapes("metal", net, "li")
            pieces = cuts_ok = rings_ok = 0
            for tap in taps.each():
                is_ring = any(tap == r for r in rings)
                name = f"the guard ring of {self.pair_name}" if is_ring else what
                cuts = licon.interacting(db.Region(tap))
                if cuts.is_empty():
                    self.miss(check, f"{name} at {self.where(tap.bbox())} has no contact")
                    continue
                off = cuts.not_interacting(li)
                if not off.is_empty():
                    self.miss(check, f"{name} at {self.where(tap.bbox())} reaches {rail} only through the "
                              f"{'substrate' if rail == 'vss' else 'well'}: {off.count()} of {cuts.count()} contacts "
                              f"off the {rail} metal")
                    continue
                pieces += 1
                rings_ok += is_ring
                cuts_ok += cuts.count()
            if rail == "vss" and not rings:
                self.miss(check, f"no guard ring of {self.pair_name} to trace")
            if not pieces:
                self.miss(check, f"no {what} reaches the {rail} label")
            # nmos source straps: an n+ source or drain joined in metal to a p+ tap is meant
            # for vss, and must reach it in metal too
            straps, missed = set(), set()
            if rail == "vss":
                tap_li = self.tap_nets()
                for g in gates:
                    if g["kind"] != "n":
                        continue
                    for s, n in g["sd"]:
                        key = (s.bbox().left, s.bbox().bottom)
                        if n is None or key in straps or key in missed:
                            continue
                        if not licon.interacting(db.Region(s)).interacting(li).is_empty():
                            straps.add(key)
                        elif n.cluster_id in tap_li:
                            missed.add(key)
                            self.miss(check, f"nmos source strap at {self.where(s.bbox())} is joined to a p+ tap "
                                      f"but reaches vss only through the substrate")
            if self.misses == before:
                text = (f"{plural(pieces, what)} ({cuts_ok} contacts) {'reaches' if pieces == 1 else 'reach'} "
                        f"the {rail} label through metal")
                if rail == "vss":
                    text += (f", {plural(rings_ok, 'guard ring')} of {self.pair_name} among them, and so do "
                             f"{plural(len(straps), 'nmos source strap')}")
                self.ok(check, text)

    def tap_nets(self):
        """Wire-net ids of every p+ tap's contacts."""
        ids = set()
        for cut in self.flat["licon"].interacting(self.ptap).each():
            c = cut.bbox().center()
            n = self.net_at("wire", "licon", db.DPoint(c.x * self.um, c.y * self.um))
            if n is not None:
                ids.add(n.cluster_id)
        return ids


def plural(n, noun):
    return f"{n} {noun}" + ("" if n == 1 else "s")


def centroid(poly):
    """Area and centroid (dbu) of a polygon's hull."""
    pts = list(poly.each_point_hull())
    a = cx = cy = 0.0
    for p, q in zip(pts, pts[1:] + pts[:1]):
        k = p.x * q.y - q.x * p.y
        a += k
        cx += (p.x + q.x) * k
        cy += (p.y + q.y) * k
    a /= 2.0
    return abs(a), cx / (6 * a), cy / (6 * a)


def main(argv):
    if len(argv) != 3:
        print("usage: python layout/check.py NAME LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        try:
            pair = load_block(argv[1])["pair"]
        except DesignError as err:
            raise CantRun(str(err)) from None
        c = Checker(argv[2], pair)
        c.run()
    except CantRun as err:
        print(f"MISS cannot run: {err}")
        return 1
    for line in c.lines:
        print(line)
    print(f"check-layout: {c.misses} miss{'es' if c.misses != 1 else ''}")
    return 1 if c.misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
