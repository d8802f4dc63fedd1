"""Floorplan of the integrator (architecture 12.3): the OTA's layout as a subcell, the resistor
segments, the reset switch and the MIM beside it. Devices and nets come from
designs/integrator/topology.toml, sizes from the sizing file.

    python3 layout/integrator.py designs/integrator/integrator.sizing.json build/integrator

Hierarchy: the OTA is the layout its own generator (layout/ota.py) left in build/ota/ota.mag,
placed once, unrotated, at the origin by Magic (`getcell ota`, devices.write_cell) as the
instance xota; it is not drawn again nor copied. Magic's gds write puts the OTA's cells into
OUT/integrator.gds with the integrator's, which signoff's lvs flattens and matches against the
schematic that instantiates the ota subcircuit; build/integrator/integrator.mag names the OTA
by its folder (../ota), so that layout/lef.tcl's lef write reads the OTA's shapes as
obstructions.

Floorplan, left to right, on the OTA's vss rail (its lowest, met1, extended to the right and
labelled vss): the OTA; the resistor segments in series, the vss end leftmost, each a
straight PCell in its own p+ ring tied to the rail, joined head to head by metal1 (top heads,
then bottom heads, in turn); the reset switch MRS, its x side joined to the x end of the
chain by metal1; the MIM CI. Nets between the parts:
  x    a via stack from the chain's x end to met4, which rises to a met4 route above the OTA's
       rows; the route drops onto CI's top plate and, over the OTA, onto its inn stub (via3);
  out  met3 from the OTA's out (the bottom plate of its Cc) to CI's bottom plate, and met3
       from MRS's drain to it;
  vstart, en, rst  met4 from the OTA's inp stub, its en trunk and MRS's gate down to the
       cell's lower edge, labelled there, as is out on met4 from CI's via3 row;
  vdd  labelled on the OTA's vdd rail.
No met4 of these crosses the OTA's own met4 (Rz's link and Cc): the script checks it.

CI's top plate: the generator's contact (ccov) is a strip over 5% of capm's width, not all of
it. Magic's extraction counts metal4 over metal3 (84 aF/um2 in sky130A.tech) across capm,
which lies between them at the top plate's potential: with the whole plate under met4 the
extracted netlist held 79.9 fF from out to x beside the MIM's 1.82 pF, and its ramp at tt was
4.2% slower than the schematic's (0.10905 against 0.11386 V/us, signoff sim ramp --corner tt);
with the strip, 8.7 fF and 0.5% (0.11328 V/us). The MIM's size is unchanged (LVS: 30 x 30 um).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as draw  # noqa: E402  (layout/, this script's folder, is on sys.path)
from geom import GAP, CAP_CLEAR, RAIL, V1, V1_EXT, V2, V2_EXT, V3, Layout, LayoutError, Rect  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowgm.designs import load_topology  # noqa: E402

M4_HALF = 40      # met4 wires 0.4 um wide (met4.1 is 0.3)
M4_GAP = 60       # met4 to met4 of another net: met4.2, 0.3 um
M3_WIRE = 34      # met3 wire half-width (0.34 um wide)
STRAP = 100       # half the height of the met3 strap between the two bottom plates (1 um)
JOIN = 50         # half the height of a metal1 join between resistor heads
ROUTE_CLEAR = 150 # the x route's centre above the OTA's highest met4 and vdd rail
CCOV = 5          # the MIM's top-plate contact and met4: a strip over 5% of capm's width (see above)


def stack(lay, x, y, across=False, up=True):
    """A via stack from metal1 at (x, y) to met3 (and met4 where UP): via1 with its metal1
    longer along y, or across x where ACROSS (a gate contact between two strips), a met2
    pad holding both via1 and via2, via2 and via3."""
    lay.paint("via1", Rect(x - V1, y - V1, x + V1, y + V1))
    if across:
        lay.paint("metal1", Rect(x - V1 - V1_EXT, y - V1, x + V1 + V1_EXT, y + V1))
    else:
        lay.paint("metal1", Rect(x - V1, y - V1 - V1_EXT, x + V1, y + V1 + V1_EXT))
    e = V2 + V2_EXT
    lay.paint("metal2", Rect(x - e, y - e, x + e, y + e))
    lay.via2(x, y)
    if up:
        lay.via3(x, y)


def via3_on(lay, x, y):
    """A via3 onto met3 that is already there and wide enough (a subcell's stub or trunk):
    no met3 pad of its own, which could come near a neighbouring stub."""
    lay.paint("via3", Rect(x - V3, y - V3, x + V3, y + V3))
    lay.paint("metal4", Rect(x - V3 - 5, y - V3 - 5, x + V3 + 5, y + V3 + 5))


def vertical(x, y1, y2):
    return Rect(x - M4_HALF, min(y1, y2) - M4_HALF, x + M4_HALF, max(y1, y2) + M4_HALF)


def clear(wire, shapes, gap, what):
    """No shape within GAP of WIRE (a met4 wire over the OTA and its met4)."""
    for s in shapes:
        if s.x1 < wire.x2 + gap and wire.x1 < s.x2 + gap and s.y1 < wire.y2 + gap and wire.y1 < s.y2 + gap:
            raise LayoutError(f"{what}: met4 at {wire.x1} {wire.y1} {wire.x2} {wire.y2} comes within {gap} of the "
                              f"OTA's at {s.x1} {s.y1} {s.x2} {s.y2}")


def access(sub, port):
    """A point on the port's met3 in the subcell where a via3 lands: the label's own centre
    where it is on met3 wide enough, else the middle of the net's tallest met3 that is."""
    wide = [r for r in sub.reach(port, "metal3") if r.x2 - r.x1 >= 2 * V3 and r.y2 - r.y1 >= 6 * V3]
    layer, label = sub.label(port)
    if layer == "metal3":
        for r in wide:
            if r.x1 + V3 <= label.cx <= r.x2 - V3 and r.y1 + V3 <= label.cy <= r.y2 - V3:
                return label.cx, label.cy
    if not wide:
        raise LayoutError(f"{sub.cell}: no met3 of port {port} wide enough for a via3")
    r = max(wide, key=lambda r: r.y2 - r.y1)
    return r.cx, r.cy


class Floorplan:
    title = "Integrator (architecture 12.3)"
    groups = ()

    def __init__(self, name):
        topo = load_topology(name)
        # every resistor segment's ring tied at its foot, on the rail
        self.ties = {n: "viagb" for n, (kind, _) in topo["devices"].items() if kind == "res"}
        self.drawn = {n: {"ccov": CCOV} for n, (kind, _) in topo["devices"].items() if kind == "cap"}

    def check(self, devices):
        """One MIM, one reset switch and the resistor segments in one chain from the MIM's
        top plate to the rail, an even number of them so that the chain ends at the rail."""
        caps = [d for d in devices.values() if d.kind == "cap"]
        mos = [d for d in devices.values() if d.kind in ("nmos", "pmos")]
        if len(caps) != 1 or len(mos) != 1 or mos[0].kind != "nmos":
            raise LayoutError("the integrator's floorplan draws one MIM and one nmos reset switch")
        cap, sw = caps[0], mos[0]
        x, out = cap.nets["top"], cap.nets["bottom"]
        if {sw.nets["s"], sw.nets["d"]} != {x, out}:
            raise LayoutError(f"{sw.name} does not span {cap.name} ({x} to {out})")
        res = {d.name: d for d in devices.values() if d.kind == "res"}
        rail = sw.nets["b"]
        chain, net = [], x
        while net != rail:
            nxt = [d for d in res.values() if d.nets["a"] == net and d not in chain]
            if len(nxt) != 1:
                raise LayoutError(f"the resistor segments do not run in one chain from {x} to {rail} (at {net})")
            chain.append(nxt[0])
            net = nxt[0].nets["z"]
        if len(chain) != len(res) or len(chain) % 2:
            raise LayoutError(f"{len(chain)} of {len(res)} segments in the chain from {x} to {rail}; "
                              "an even number, all in it, ends at the rail")
        if any(d.nets["b"] != rail for d in chain):
            raise LayoutError(f"a resistor segment's substrate is not {rail}")
        self.cap, self.sw, self.chain, self.rail = cap, sw, chain, rail

    def build(self, devices, groups, ports, cells):
        if len(cells) != 1:
            raise LayoutError("the integrator's floorplan places one subcell, the OTA")
        ota = next(iter(cells.values()))
        cap, sw, chain = self.cap, self.sw, self.chain
        x_net, out_net = cap.nets["top"], cap.nets["bottom"]
        if (ota.nets.get("inn"), ota.nets.get("out"), ota.nets.get("vss")) != (x_net, out_net, self.rail):
            raise LayoutError(f"the floorplan joins the OTA's inn to {x_net}, out to {out_net} and vss to {self.rail}")
        lay = Layout()
        lay.cells.append(ota)
        ota.ox = ota.oy = 0
        m4 = ota.shapes("metal4") + ota.shapes("via3")

        # ---- the rail: the OTA's vss rail (its label), extended right under everything
        _, ota_rail = ota.label("vss")
        y_a = ota_rail.y1 + RAIL                     # where the rings' centre lines stand, as in the OTA's rows
        x = ota.box.x2 + GAP
        for d in reversed(chain):                    # the vss end leftmost
            d.place(x + (d.fixed.x1 - d.extent.x1), y_a)
            x = d.box.x2 + GAP
        sw.place(x + (sw.fixed.x1 - sw.extent.x1), y_a)
        rings = [d.at(d.ring[0]) for d in chain + [sw]]
        if any(len(d.ring) != 1 for d in chain + [sw]) or any(r.y1 < ota_rail.y1 for r in rings):
            raise LayoutError("a ring's metal1 is not on its foot only, or lies under the rail")
        rail = Rect(ota_rail.x2 - 200, ota_rail.y1, sw.box.x2, max([ota_rail.y2] + [r.y2 for r in rings]))
        for s in ota.shapes("metal1"):
            if s.x1 > ota_rail.x2 and s.overlaps(Rect(rail.x1, rail.y1 - 28, rail.x2, rail.y2 + 28)):
                raise LayoutError(f"the rail's extension meets the OTA's metal1 at {s.x1} {s.y1}")
        lay.paint("metal1", rail)

        # ---- the chain: heads joined in turn, the x end at the first segment's foot
        heads = [(d.at(d.heads[0]), d.at(d.heads[1])) for d in chain]   # (foot, top)
        for k in range(len(chain) - 1):
            side = 1 if k % 2 == 0 else 0            # top heads after an odd count, feet after an even one
            a, b = heads[k][side], heads[k + 1][side]
            lay.paint("metal1", Rect(b.x1, a.cy - JOIN, a.x2, a.cy + JOIN))
        foot = heads[-1][0]                          # the last segment's foot: down onto its ring
        ring = chain[-1].at(chain[-1].ring[0])
        lay.paint("metal1", Rect(foot.x1, ring.y1, foot.x2, foot.cy))
        x_end = heads[0][0]

        # ---- the reset switch: its x strip joined to the chain's x end, its other strip by
        # met3 to CI's bottom plate, its gate by a stack to met4
        strips = [sw.at(s) for s in sw.strips]
        x_strip, out_strip = (strips[0], strips[1]) if sw.nets["s"] == x_net else (strips[1], strips[0])
        if x_strip.x1 > out_strip.x1:
            raise LayoutError(f"{sw.name}'s {x_net} strip must face the chain (left)")
        lo, hi = max(x_end.y1, x_strip.y1), min(x_end.y2, x_strip.y2)
        if hi - lo < 2 * JOIN:
            raise LayoutError(f"{sw.name}'s strip and the chain's x end are not level")
        lay.paint("metal1", Rect(x_end.x1, (lo + hi) // 2 - JOIN, x_strip.x2, (lo + hi) // 2 + JOIN))
        stack(lay, x_end.cx, x_end.cy)
        drain_y = out_strip.y1 + V2 + V2_EXT
        stack(lay, out_strip.cx, drain_y, up=False)
        gate = sw.at(sw.gates[0])
        gx, gy = gate.cx, gate.y1 + V1
        stack(lay, gx, gy, across=True)

        # ---- CI: its bottom plate on the rail's level, CAP_CLEAR from the gate's met3 pad
        cap_x1 = gx + 50 + CAP_CLEAR
        cap.place(cap_x1 + (cap.fixed.x1 - cap.plate.x1), ota_rail.y1 + (cap.fixed.y1 - cap.plate.y1))
        plate, top = cap.at(cap.plate), cap.at(cap.top)
        lay.paint("metal3", Rect(out_strip.cx, drain_y - M3_WIRE, plate.x1 + 20, drain_y + M3_WIRE))
        if not plate.y1 + M3_WIRE <= drain_y <= plate.y2 - M3_WIRE:
            raise LayoutError(f"{sw.name}'s drain lies beside {cap.name}'s bottom plate")

        # ---- out: met3 from the OTA's rightmost met3 of out (its Cc's bottom plate) to CI's
        own = max(ota.reach("out", "metal3"), key=lambda r: (r.x2, r.y2 - r.y1))
        lo, hi = max(own.y1, plate.y1), min(own.y2, plate.y2)
        if hi - lo < 2 * STRAP:
            raise LayoutError("the OTA's out plate and CI's bottom plate are not level")
        lay.paint("metal3", Rect(own.x2 - 20, (lo + hi) // 2 - STRAP, plate.x1 + 20, (lo + hi) // 2 + STRAP))

        # ---- x: the route above the OTA's met4 and rows, from the OTA's inn to CI's top plate
        _, vdd_rail = ota.label("vdd")
        y_route = max([vdd_rail.y2] + [s.y2 for s in m4]) + ROUTE_CLEAR
        ix, iy = access(ota, "inn")
        via3_on(lay, ix, iy)
        drop = top.x1 + 100
        wires = [("inn", vertical(ix, iy, y_route)),
                 ("x route", Rect(ix - M4_HALF, y_route - M4_HALF, drop + M4_HALF, y_route + M4_HALF))]
        for what, w in wires:
            clear(w, m4, M4_GAP, what)
        wires += [("x end", vertical(x_end.cx, x_end.cy, y_route)), ("CI top", vertical(drop, top.y2 - 100, y_route))]

        # ---- the inputs and out down to the cell's lower edge, labelled there
        bottom = min(ota.box.y1, min(d.box.y1 for d in devices.values()))
        ends = {}
        for port in ("inp", "en"):
            px, py = access(ota, port)
            via3_on(lay, px, py)
            w = vertical(px, py, bottom + M4_HALF)
            clear(w, m4, M4_GAP, port)
            wires.append((port, w))
            ends[ota.nets[port]] = px
        wires.append(("rst", vertical(gx, gy, bottom + M4_HALF)))
        ends[sw.nets["g"]] = gx
        strip4 = max(cap.bottom, key=lambda r: r.x2)
        sx = cap.at(strip4).cx
        wires.append(("out", vertical(sx, cap.at(strip4).y1 + 100, bottom + M4_HALF)))
        ends[out_net] = sx
        for _, w in wires:
            lay.paint("metal4", w)

        # ---- labels in port order, each on a shape of this cell
        label_at = {ota.nets["vdd"]: ("metal1", Rect(vdd_rail.x2 - 400, vdd_rail.y1, vdd_rail.x2, vdd_rail.y2)),
                    self.rail: ("metal1", Rect(ota_rail.x2, rail.y1, ota.box.x2, rail.y2))}
        for net, ex in ends.items():
            label_at[net] = ("metal4", Rect(ex - M4_HALF, bottom, ex + M4_HALF, bottom + 2 * M4_HALF))
        lay.paint("metal1", label_at[ota.nets["vdd"]][1])
        for port in ports:
            if port not in label_at:
                raise LayoutError(f"port {port} has no place for its label")
            layer, r = label_at[port]
            lay.labels.append((port, layer, r))
        return lay


if __name__ == "__main__":
    sys.exit(draw.main(sys.argv, "integrator", Floorplan("integrator")))
