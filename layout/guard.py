"""Closed tap rings drawn by the layout generator round a matched group (architecture 5.6).

A ring is given by its centre line, a rectangle in Magic internal units. Its geometry follows
the guard rings of Magic's sky130 device generators (sky130::guard_ring): a tap 0.17 um wide
centred on the line, licon along each side stopping 0.40 um short of the corners, li on the
whole ring; unlike theirs, mcon and a metal1 ring 0.23 um wide run along all four sides, so
that the ring is one piece of metal1 that a rail or a dummy's tie can join anywhere.
"""
from geom import Rect

TAP_HALF = 17     # tap and li 0.17 um wide (licon 0.17 with no tap surround across: psd and nsd)
M1_HALF = 23      # metal1 0.23 um wide: mcon 0.17 with 0.03 each side (ct.4)
CORNER = 80       # contacts end 0.40 um before a corner, clear of the crossing side's contacts
WELL = 36         # pwell or nwell 0.18 um beyond the tap (the generators' sub_surround)

KINDS = {"p": ("psubdiff", "psubdiffcont", "pwell"), "n": ("nsubdiff", "nsubdiffcont", "nwell")}


def sides(line, half):
    """The four sides of a ring on `line`, each `half` either side of it: bottom, top, left, right."""
    x1, y1, x2, y2 = line.x1, line.y1, line.x2, line.y2
    return [Rect(x1 - half, y1 - half, x2 + half, y1 + half), Rect(x1 - half, y2 - half, x2 + half, y2 + half),
            Rect(x1 - half, y1 - half, x1 + half, y2 + half), Rect(x2 - half, y1 - half, x2 + half, y2 + half)]


def outer(line):
    """The drawn extent of a ring on `line` (its metal1 is the widest layer)."""
    return Rect(line.x1 - M1_HALF, line.y1 - M1_HALF, line.x2 + M1_HALF, line.y2 + M1_HALF)


def well(line, kind):
    """The well a ring stands in: 0.18 um beyond its tap on every side."""
    e = TAP_HALF + WELL
    return KINDS[kind][2], Rect(line.x1 - e, line.y1 - e, line.x2 + e, line.y2 + e)


def ring(lay, line, kind):
    """Paint a closed p+ ('p') or n+ ('n') tap ring on the centre line `line`, with its well."""
    tap, cont, _ = KINDS[kind]
    layer, r = well(line, kind)
    lay.paint(layer, r)
    for s in sides(line, TAP_HALF):
        lay.paint(tap, s)
        lay.paint("locali", s)
    x1, y1, x2, y2 = line.x1, line.y1, line.x2, line.y2
    runs = [Rect(x1 + CORNER, y - TAP_HALF, x2 - CORNER, y + TAP_HALF) for y in (y1, y2)]
    runs += [Rect(x - TAP_HALF, y1 + CORNER, x + TAP_HALF, y2 - CORNER) for x in (x1, x2)]
    for r in runs:
        lay.paint(cont, r)
        lay.paint("locali", r)
        lay.paint("mcon", r)
    for s in sides(line, M1_HALF):
        lay.paint("metal1", s)
