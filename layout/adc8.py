"""Floorplan of adc8 (architecture 12.4): the integrator's layout and the comparator's, each
placed once as a subcell, the ramp between them, and the cell's pins. adc8 has no devices of
its own; its instances and their nets come from designs/adc8/topology.toml.

    python3 layout/adc8.py build/adc8/adc8.sizing.json build/adc8

Hierarchy: each subcell is the layout its own generator left, build/integrator/integrator.mag
(layout/integrator.py, which places the OTA's from build/ota/) and build/comparator/
comparator.mag (layout/comparator.py), placed unrotated by Magic (devices.write_cell) as xint
and xcmp; nothing of theirs is drawn again or copied. build/adc8/adc8.mag names them by their
folders (../integrator, ../comparator).

Floorplan: xint at the origin, xcmp to its right, both at y = 0, where the two generators put
their vss rails level (met1, the lower edge of their rows); the comparator's bias resistor
RB stands on its left, 65 um above and below its rows, and sets the cell's height.
  vss    met1 from the integrator's rail (it ends at the reset switch) under CI to the
         comparator's rail, whose left end is the bar on RB's ring; labelled on that bridge;
  vdd    a via stack from each subcell's vdd rail (met1) up to met4, and a met4 strap above
         every met4 of both subcells joining the two; labelled on the strap;
  ramp   the integrator's out (met4, its lower edge) down to a met2 bus below the integrator,
         along it to the comparator's inp, up on met4 to a via3 on the inp stub; labelled
         ramp on the bus (the linearity bench probes the top cell's ramp);
  en     the integrator's en (met4) down to the cell's lower edge, and a met2 bus below the
         ramp's to the comparator's en, up on met4 to its trunk;
  vstart, rst  the integrator's met4 pins carried down to the cell's lower edge;
  vin, cmp     met4 from the comparator's inn stub and out trunk down to the lower edge.
The buses are met2 because the comparator's RB has a met3 wire from its lower head up its
left side and its ring a vss met1 bar there; its cell holds no met2 below its rows but at
that head, and no met4. Every pin (en, vstart, rst, vin, cmp) is labelled on met4 at the
cell's lower edge; every met4 of this cell is checked clear of the subcells' met4 (met4.2).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as draw  # noqa: E402  (layout/, this script's folder, is on sys.path)
from geom import CAP_CLEAR, GAP, V1, V1_EXT, V2, V2_EXT, V3, Layout, LayoutError, Rect  # noqa: E402
from integrator import M4_GAP, M4_HALF, access, clear, stack, vertical, via3_on  # noqa: E402

M1_GAP = 28       # met1 to met1 of another net: met1.2, 0.14 um
M2_GAP = 28       # met2.2, 0.14 um
M3_GAP = 60       # met3.2, 0.3 um
BUS_HALF = 40     # the met2 buses 0.4 um wide
BUS_PITCH = 300   # bus to bus and the first bus below the integrator's lower edge (1.5 um)
VDD_HALF = 80     # the vdd strap and its risers 0.8 um wide
PAD2 = V2 + V2_EXT  # half the met2 pad of a via2
PAD3 = 50         # half the met3 pad of a via3 (geom.Layout.via3)
# The Magic layers that hold each metal: a contact's tiles hold the metal of both layers it joins
CARRY = {"metal1": ("metal1", "viali", "via1"), "metal2": ("metal2", "via1", "via2"),
         "metal3": ("metal3", "via2", "via3"), "metal4": ("metal4", "via3", "mimcapcontact", "via4")}


def metal(sub, layer):
    """Every placed shape of a subcell that holds LAYER's metal, contacts included."""
    return [r for k in CARRY[layer] for r in sub.shapes(k)]


def rail(sub, port):
    """The met1 run of a rail port (vdd, vss): the label's band, from x1 to x2 where met1
    joined to the label along the band's centre line reaches (Magic keeps a rail as
    horizontal strips, split where other metal1 joins it)."""
    layer, label = sub.label(port)
    if layer != "metal1":
        raise LayoutError(f"{sub.cell}: {port} is labelled on {layer}, not on its met1 rail")
    line = [r for r in metal(sub, "metal1") if r.y1 <= label.cy < r.y2]
    x1, x2 = label.x1, label.x2
    grown = True
    while grown:
        grown = False
        for r in line:
            if r.x1 <= x2 and r.x2 >= x1 and (r.x1 < x1 or r.x2 > x2):
                x1, x2, grown = min(x1, r.x1), max(x2, r.x2), True
    return Rect(x1, label.y1, x2, label.y2)


def near(r, shapes, gap):
    """The shapes that come within GAP of R."""
    return [s for s in shapes if s.x1 < r.x2 + gap and r.x1 < s.x2 + gap and s.y1 < r.y2 + gap and r.y1 < s.y2 + gap]


def riser(sub, run, y_top, xs, what):
    """The first x of XS on rail RUN where a via stack from the rail up to met4 and a met4
    riser up to Y_TOP come near none of the subcell's met2, met3 or met4."""
    for x in xs:
        y = run.cy
        pads = [("metal2", Rect(x - PAD2, y - PAD2, x + PAD2, y + PAD2), M2_GAP),
                ("metal3", Rect(x - PAD3, y - PAD3, x + PAD3, y + PAD3), M3_GAP),
                ("metal4", Rect(x - VDD_HALF, y - PAD3, x + VDD_HALF, y_top), M4_GAP)]
        if not any(near(r, metal(sub, layer), gap) for layer, r, gap in pads):
            return x
    raise LayoutError(f"{sub.cell}: no place on its {what} rail for a via stack up to met4")


def drop(lay, x, y):
    """A via3 and a via2 at (x, y): met4 down to a met2 bus."""
    lay.paint("metal2", Rect(x - PAD2, y - PAD2, x + PAD2, y + PAD2))
    lay.via2(x, y)
    lay.via3(x, y)


class Floorplan:
    title = "adc8 (architecture 12.4)"
    groups = ()
    ties = {}
    drawn = {}

    def check(self, devices):
        if devices:
            raise LayoutError(f"adc8's floorplan draws no devices of its own, not {sorted(devices)}")

    def build(self, devices, groups, ports, cells):
        by_cell = {c.cell: c for c in cells.values()}
        if len(cells) != 2 or set(by_cell) != {"integrator", "comparator"}:
            raise LayoutError("adc8's floorplan places two subcells, the integrator and the comparator")
        xi, xc = by_cell["integrator"], by_cell["comparator"]
        ramp = xi.nets["out"]
        if xc.nets["inp"] != ramp or ramp in ports:
            raise LayoutError(f"the integrator's out ({ramp}) must be the comparator's inp and no port")
        for shared in ("vdd", "vss", "en"):
            if xi.nets[shared] != xc.nets[shared]:
                raise LayoutError(f"the subcells' {shared} are on two nets ({xi.nets[shared]}, {xc.nets[shared]})")
        lay = Layout()
        lay.cells += [xi, xc]

        # ---- placement: the comparator right of the integrator, their vss rails level
        xi.ox = xi.oy = 0
        capm = [r for k in ("mimcap", "mimcapcontact") for r in xi.shapes(k)]
        met3 = xc.layers["metal3"]
        xc.oy = 0
        xc.ox = max(xi.box.x2 + GAP - xc.extent.x1,
                    max(r.x2 for r in capm) + CAP_CLEAR - min(r.x1 for r in met3))
        vss_i, vss_c = rail(xi, "vss"), rail(xc, "vss")
        y1, y2 = max(vss_i.y1, vss_c.y1), min(vss_i.y2, vss_c.y2)
        if y2 - y1 < 2 * V1 + 2 * V1_EXT or vss_i.x2 >= vss_c.x1:
            raise LayoutError("the subcells' vss rails are not level, or overlap")

        # ---- vss: met1 from the integrator's rail to the comparator's
        bridge = Rect(vss_i.x2 - 200, y1, vss_c.x1 + 200, y2)
        gap = Rect(vss_i.x2, y1, vss_c.x1, y2)
        # met1 that touches either rail is vss; any other met1 near the bridge is not
        for sub in (xi, xc):
            hit = [r for r in near(gap, metal(sub, "metal1"), M1_GAP) if not (r.touches(vss_i) or r.touches(vss_c))]
            if hit:
                r = hit[0]
                raise LayoutError(f"the vss bridge comes near {sub.cell}'s met1 at {r.x1} {r.y1} {r.x2} {r.y2}")
        lay.paint("metal1", bridge)

        # ---- vdd: a strap above every met4 of both subcells, a riser from each vdd rail
        m4 = metal(xi, "metal4") + metal(xc, "metal4")
        vdd_i, vdd_c = rail(xi, "vdd"), rail(xc, "vdd")
        top = max([s.y2 for s in m4] + [vdd_i.y2, vdd_c.y2])
        y_top = top + M4_GAP + VDD_HALF
        # the integrator's riser as far left as it goes (its x route runs right of the OTA's
        # inn), the comparator's as far right (its met3 stubs lie left)
        x_vi = riser(xi, vdd_i, y_top, range(vdd_i.x1 + 200, vdd_i.x2 - 200, 10), "vdd")
        x_vc = riser(xc, vdd_c, y_top, range(vdd_c.x2 - 200, vdd_c.x1 + 200, -10), "vdd")
        strap = Rect(x_vi - VDD_HALF, y_top - VDD_HALF, x_vc + VDD_HALF, y_top + VDD_HALF)
        for x, run in ((x_vi, vdd_i), (x_vc, vdd_c)):
            stack(lay, x, run.cy, across=True)
            lay.paint("metal4", Rect(x - VDD_HALF, run.cy - PAD3, x + VDD_HALF, y_top))
        lay.paint("metal4", strap)

        # ---- the buses below the integrator, the pins at the cell's lower edge
        y_ramp = xi.box.y1 - BUS_PITCH
        y_en = y_ramp - BUS_PITCH
        y_edge = min(xi.box.y1, xc.box.y1, y_en - BUS_PITCH)
        wires, pins = [], []

        def pin_of(sub, port):
            """The x of a subcell's met4 pin at its lower edge (the integrator's); the pin's
            wire joins the one drawn here, and is not held apart from it."""
            layer, r = sub.label(port)
            if layer != "metal4" or r.y1 != sub.box.y1:
                raise LayoutError(f"{sub.cell}'s {port} is not a met4 pin at its lower edge")
            pins.append(r)
            return r.cx

        ends = {}
        for port in ("vstart", "rst", "en"):
            x = pin_of(xi, port)
            wires.append((xi.nets[port], vertical(x, xi.box.y1 + M4_HALF, y_edge + M4_HALF)))
            ends[xi.nets[port]] = x
        # ramp: the integrator's out down to the bus, along it, up to the comparator's inp
        x_out = pin_of(xi, "out")
        wires.append((ramp, vertical(x_out, xi.box.y1 + M4_HALF, y_ramp)))
        ix, iy = access(xc, "inp")
        via3_on(lay, ix, iy)
        wires.append((ramp, vertical(ix, iy, y_ramp)))
        for x in (x_out, ix):
            drop(lay, x, y_ramp)
        bus_ramp = Rect(x_out - PAD2, y_ramp - BUS_HALF, ix + PAD2, y_ramp + BUS_HALF)
        lay.paint("metal2", bus_ramp)
        # en: the comparator's trunk down to the en bus, along it to the integrator's en
        ex, ey = access(xc, "en")
        via3_on(lay, ex, ey)
        wires.append((xc.nets["en"], vertical(ex, ey, y_en)))
        x_en = ends[xi.nets["en"]]
        for x in (x_en, ex):
            drop(lay, x, y_en)
        lay.paint("metal2", Rect(x_en - PAD2, y_en - BUS_HALF, ex + PAD2, y_en + BUS_HALF))
        # vin and cmp: the comparator's inn stub and out trunk down to the lower edge
        for port in ("inn", "out"):
            px, py = access(xc, port)
            via3_on(lay, px, py)
            wires.append((xc.nets[port], vertical(px, py, y_edge + M4_HALF)))
            ends[xc.nets[port]] = px
        # every wire (named by its net) clear of the subcells' met4 and of other nets' wires
        for net, w in wires:
            clear(w, [s for s in m4 if not any(s.touches(p) for p in pins if p.touches(w))], M4_GAP, net)
        for k, (net, w) in enumerate(wires):
            for other, v in wires[k + 1:]:
                if other != net:
                    clear(w, [v], M4_GAP, f"{net} beside {other}")
            lay.paint("metal4", w)
        # the buses' met2 and the drops' met3 pads: clear of both subcells' (only shapes
        # below the integrator come near them)
        for layer, gap_ in (("metal2", M2_GAP), ("metal3", M3_GAP)):
            own = [r for l, r in lay.shapes if l == layer and r.y2 < xi.box.y1]
            for sub in (xi, xc):
                for r in own:
                    hit = near(r, metal(sub, layer), gap_)
                    if hit:
                        raise LayoutError(f"{layer} at {r.x1} {r.y1} comes near {sub.cell}'s at {hit[0].x1} {hit[0].y1}")

        # ---- labels: the ports in port order, each on a shape of this cell; ramp by name
        label_at = {xi.nets["vdd"]: ("metal4", Rect(x_vc - VDD_HALF, y_top - VDD_HALF, x_vc + VDD_HALF, y_top + VDD_HALF)),
                    xi.nets["vss"]: ("metal1", Rect(gap.x1, y1, gap.x2, y2))}
        for net, x in ends.items():
            label_at[net] = ("metal4", Rect(x - M4_HALF, y_edge, x + M4_HALF, y_edge + 2 * M4_HALF))
        for port in ports:
            if port not in label_at:
                raise LayoutError(f"port {port} has no place for its label")
            layer, r = label_at[port]
            lay.labels.append((port, layer, r))
        mid = (bus_ramp.x1 + bus_ramp.x2) // 2
        lay.names.append((ramp, "metal2", Rect(mid - 100, bus_ramp.y1, mid + 100, bus_ramp.y2)))
        return lay


if __name__ == "__main__":
    sys.exit(draw.main(sys.argv, "adc8", Floorplan()))
