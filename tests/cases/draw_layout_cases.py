"""Small GDS cases for layout/check.py, drawn at test time with KLayout Python.

    python tests/cases/draw_layout_cases.py OUTDIR

Writes OUTDIR/CASE.gds for each case below. The geometry is schematic, not DRC-clean: sky130
layer numbers, rectangles in um, just what the checks read (diffusion, implants, poly,
contacts, li and metals, labels). The database unit is 1 nm, so the moves of the centroid
cases (20, 44 and 80 nm) lie on the grid and part the centroids by exactly 5, 11 and 20 nm.

Every case holds an input pair M1 (gate on the label inn) and M2 (inp), four nmos pieces
each in two rows, ABBA over BAAB, a dummy at both ends of each row, inside a closed p+
guard ring whose metal1 sits on a vss rail; an nmos mirror row (a diode and two legs,
sources on the vss rail, dummies at both ends, its own p+ ring on the rail); a lone nmos
piece below the vss rail whose source is strapped in metal1 to a p+ tap beside it, the
strap's metal1 running up onto the rail; an n-well tap whose metal1 runs onto the vdd label.
Each case but clean differs from clean in one feature only.

  clean              as above: every check passes
  ring_gap           the guard ring's right side is missing: the ring is not closed
  swapped_finger     the upper pair row reads ABAB: the centroids part by 1.5 um in x
  ring_unconnected   the guard ring is closed but its metal1 stops short of the vss rail:
                     it and the dummies in it reach vss only through the substrate
  no_end_dummy       the upper pair row has no dummy at its right end
  centroid_x_20nm    the first M1 piece of the upper row sits 80 nm right: M1's centroid
                     (four equal gates) moves 20 nm in x, past the 10 nm limit
  centroid_y_20nm    the same piece 80 nm up: 20 nm apart in y
  centroid_x_11nm    the same piece 44 nm left: 11 nm apart in x, just past the limit, with
                     M1 now left of M2 (the 20 nm cases put it right of and above M2)
  centroid_y_11nm    the same piece 44 nm down: 11 nm apart in y, M1 below M2
  centroid_5nm       the same piece 20 nm right and 20 nm up: 5 nm apart on each axis,
                     inside the limit
  ntap_off_vdd       the n-well tap's metal1 stops 0.5 um short of the vdd rail's label:
                     the tap reaches vdd only through the well
  strap_off_vss      the lone piece's strap metal1 stops short of the vss rail: its source
                     strap and its p+ tap reach vss only through the substrate
"""
import sys
from pathlib import Path

import klayout.db as db

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
# the move (dx, dy) in um of the first M1 piece of the upper pair row
MOVED = {"centroid_x_20nm": (0.08, 0.0), "centroid_y_20nm": (0.0, 0.08), "centroid_x_11nm": (-0.044, 0.0),
         "centroid_y_11nm": (0.0, -0.044), "centroid_5nm": (0.02, 0.02)}
CASES = ("clean", "ring_gap", "swapped_finger", "ring_unconnected", "no_end_dummy", *MOVED,
         "ntap_off_vdd", "strap_off_vss")

PITCH = 3.0       # piece to piece
W, LG = 2.0, 0.6  # diffusion height (finger width) and gate length


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("case")
        self.idx = {k: self.ly.layer(*v) for k, v in L.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.idx[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y, layers=("licon", "li")):
        """A contact stack centred at x, y: a 0.17 cut and 0.3 um squares of the others."""
        for layer in layers:
            h = 0.085 if layer in ("licon", "mcon", "via1", "via2") else 0.15
            self.rect(layer, x - h, y - h, x + h, y + h)

    def label(self, text, layer, x, y):
        li = self.ly.layer(*LABEL[layer])
        self.top.shapes(li).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.ly.write(str(path))


def piece(dr, x0, y0, up, gate_line=None, dummy=False):
    """One nmos finger at diffusion lower left x0, y0: source left, drain right, gate contact
    above (up) or below. A dummy gets a metal1 plate over everything; a matched piece a met1
    stub and via1 to its gate line at y = gate_line. Returns the piece's metal1 extent."""
    dr.rect("diff", x0, y0, x0 + W, y0 + W)
    dr.rect("nsdm", x0 - 0.1, y0 - 0.1, x0 + W + 0.1, y0 + W + 0.1)
    gx1, gx2 = x0 + (W - LG) / 2, x0 + (W + LG) / 2
    pad_y = y0 + W + 0.4 if up else y0 - 0.4
    dr.rect("poly", gx1, y0 - 0.2 if up else pad_y - 0.2, gx2, pad_y + 0.2 if up else y0 + W + 0.2)
    dr.contact((gx1 + gx2) / 2, pad_y, ("licon", "li", "mcon", "met1"))
    for sx in (x0 + 0.25, x0 + W - 0.25):
        dr.rect("li", sx - 0.1, y0 + 0.1, sx + 0.1, y0 + W - 0.1)
        dr.rect("met1", sx - 0.12, y0 + 0.1, sx + 0.12, y0 + W - 0.1)
        for y in (y0 + 0.5, y0 + 1.0, y0 + 1.5):
            dr.contact(sx, y, ("licon", "mcon"))
    if dummy:
        dr.rect("met1", x0 + 0.1, min(y0 + 0.1, pad_y - 0.15), x0 + W - 0.1, max(y0 + W - 0.1, pad_y + 0.15))
    elif gate_line is not None:
        cx = (gx1 + gx2) / 2
        dr.rect("met1", cx - 0.13, min(pad_y, gate_line), cx + 0.13, max(pad_y, gate_line))
        dr.contact(cx, gate_line, ("via1",))
    return (x0 + 0.1, x0 + W - 0.1)


def ring(dr, x1, y1, x2, y2, gap=False, metal=True):
    """A p+ tap ring on the centre line box, 0.3 um wide, with contacts, li and metal1."""
    h = 0.15
    sides = [(x1 - h, y1 - h, x2 + h, y1 + h), (x1 - h, y2 - h, x2 + h, y2 + h), (x1 - h, y1 - h, x1 + h, y2 + h)]
    if not gap:
        sides.append((x2 - h, y1 - h, x2 + h, y2 + h))
    for s in sides:
        dr.rect("tap", *s)
        dr.rect("psdm", s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1)
        dr.rect("li", *s)
        if metal:
            dr.rect("met1", *s)
    xs = [x1 + 0.5 + i * 0.5 for i in range(int((x2 - x1 - 0.5) / 0.5))]
    ys = [y1 + 0.5 + i * 0.5 for i in range(int((y2 - y1 - 0.5) / 0.5))]
    for x in xs:
        for y in (y1, y2):
            dr.contact(x, y, ("licon", "mcon"))
    for y in ys:
        for x in (x1, x2) if not gap else (x1,):
            dr.contact(x, y, ("licon", "mcon"))


def draw(case):
    dr = Drawing()
    # ---- vss rail along the bottom, vdd rail with an n-well tap at the top
    dr.rect("met1", -2.0, -1.0, 26.0, -0.4)
    dr.label("vss", "met1", 0.0, -0.7)
    # ---- nmos mirror row: diode D, legs A and B, order B A D A B with dummies (sources on vss)
    y0 = 0.8
    ring(dr, -0.8, -0.7, 7 * PITCH - 0.2, y0 + W + 1.3)
    mirror = ["dummy", "B", "A", "D", "A", "B", "dummy"]
    line_y = y0 + W + 0.9
    for i, dev in enumerate(mirror):
        x0 = i * PITCH
        piece(dr, x0, y0, True, None if dev == "dummy" else line_y, dummy=dev == "dummy")
        sx, dx = x0 + 0.25, x0 + W - 0.25
        dr.rect("met1", sx - 0.12, -0.7, sx + 0.12, y0 + 0.1)          # source onto the ring and rail
        if dev == "dummy":
            dr.rect("met1", dx - 0.12, -0.7, dx + 0.12, y0 + 0.1)
        else:
            ybus = {"A": y0 + 0.7, "B": y0 + 1.2, "D": y0 + 1.7}[dev]
            dr.contact(dx, ybus, ("via1",))
    for y in (y0 + 0.7, y0 + 1.2, y0 + 1.7, line_y):
        dr.rect("met2", PITCH - 0.2, y - 0.14, 6 * PITCH - 0.5, y + 0.14)
    # the diode: its drain bus joins its gate line (met3 up from the bus to the line)
    xd = 3 * PITCH + W - 0.25
    dr.contact(xd + 0.6, y0 + 1.7, ("via2",))
    dr.contact(xd + 0.6, line_y, ("via2",))
    dr.rect("met3", xd + 0.45, y0 + 1.55, xd + 0.75, line_y + 0.15)

    # ---- input pair: rows at yl (gates down) and yu (gates up)
    yl, yu = 7.0, 9.6
    rows = {"lower": ["M2", "M1", "M1", "M2"], "upper": ["M1", "M2", "M2", "M1"]}
    if case == "swapped_finger":
        rows["upper"] = ["M1", "M2", "M1", "M2"]
    lines = {"lower": {"M1": yl - 1.0, "M2": yl - 1.5}, "upper": {"M1": yu + W + 1.0, "M2": yu + W + 1.5}}
    for row, y in (("lower", yl), ("upper", yu)):
        order = ["dummy"] + rows[row] + ["dummy"]
        if case == "no_end_dummy" and row == "upper":
            order = order[:-1]
        for i, dev in enumerate(order):
            mx, my = MOVED.get(case, (0.0, 0.0)) if (row, i) == ("upper", 1) else (0.0, 0.0)
            x0 = i * PITCH + mx
            line = None if dev == "dummy" else lines[row][dev]
            m1 = piece(dr, x0, y + my, row == "upper", line, dummy=dev == "dummy")
            if dev == "dummy":   # tie to the ring's metal1 at the row's end
                if i == 0:
                    dr.rect("met1", -0.8, y + 0.1, m1[0], y + W - 0.1)
                else:
                    dr.rect("met1", m1[1], y + 0.1, 6 * PITCH - 0.2 + 0.15, y + W - 0.1)
        for dev, ly in lines[row].items():
            dr.rect("met2", PITCH - 0.2, ly - 0.14, 6 * PITCH + 2.0 + (0.6 if dev == "M2" else 0), ly + 0.14)
    # the two rows' gate lines joined in met3 right of the ring; labels on the lower lines
    for dev, x in (("M1", 6 * PITCH + 1.4), ("M2", 6 * PITCH + 2.0)):
        ys = [lines["lower"][dev], lines["upper"][dev]]
        for y in ys:
            dr.contact(x, y, ("via2",))
        dr.rect("met3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        dr.label({"M1": "inn", "M2": "inp"}[dev], "met2", x - 0.6, lines["lower"][dev])
    ry1, ry2 = yl - 2.0, yu + W + 2.0
    ring(dr, -0.8, ry1, 6 * PITCH - 0.2, ry2, gap=case == "ring_gap")
    # the ring's metal1 onto the vss rail at its left side, unless the case cuts it
    if case != "ring_unconnected":
        dr.rect("met1", -2.0, -1.0, -1.4, ry1 + 0.15)
        dr.rect("met1", -2.0, ry1 - 0.15, -0.8, ry1 + 0.15)
    # ---- n-well tap on the vdd rail
    yt = ry2 + 1.5
    dr.rect("nwell", -1.0, yt - 0.8, 6.0, yt + 0.8)
    dr.rect("tap", -0.5, yt - 0.2, 5.5, yt + 0.2)
    dr.rect("nsdm", -0.6, yt - 0.3, 5.6, yt + 0.3)
    dr.rect("li", -0.5, yt - 0.15, 5.5, yt + 0.15)
    for x in (0.0, 1.0, 2.0, 3.0, 4.0, 5.0):
        dr.contact(x, yt, ("licon", "mcon"))
    if case == "ntap_off_vdd":     # the label on a stub of the rail, the tap's metal1 apart
        dr.rect("met1", -2.0, yt - 0.2, -1.0, yt + 0.2)
        dr.rect("met1", -0.5, yt - 0.2, 6.0, yt + 0.2)
    else:
        dr.rect("met1", -2.0, yt - 0.2, 6.0, yt + 0.2)
    dr.label("vdd", "met1", -1.5, yt)
    # ---- a lone nmos piece below the vss rail, its source strapped to a p+ tap on its left
    xs, ys = 3.0, -4.5
    piece(dr, xs, ys, True)
    dr.rect("tap", 1.9, ys + 0.3, 2.3, ys + W - 0.3)
    dr.rect("psdm", 1.8, ys + 0.2, 2.4, ys + W - 0.2)
    dr.rect("li", 1.95, ys + 0.3, 2.25, ys + W - 0.3)
    dr.rect("met1", 1.98, ys + 0.3, 2.22, ys + W - 0.3)
    for y in (ys + 0.5, ys + 1.0, ys + 1.5):
        dr.contact(2.1, y, ("licon", "mcon"))
    dr.rect("met1", 1.98, ys + 0.9, xs + 0.37, ys + 1.1)          # the strap: tap to source
    if case != "strap_off_vss":
        dr.rect("met1", 1.98, ys + W - 0.3, 2.22, -0.7)            # up onto the vss rail
    return dr


def main(argv):
    if len(argv) != 2:
        print("usage: python tests/cases/draw_layout_cases.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        draw(case).write(out / f"{case}.gds")
        print(f"{case} = {out / f'{case}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
