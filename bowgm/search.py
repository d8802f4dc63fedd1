"""The design search shared by the two-stage blocks (the OTA and the comparator): a
candidate's scale-free unit model, the coordinate descent over the spec's [search] lists,
the drawn devices of the two stages and the bias, and the quantised sizing that must meet
every row from its own drawn sizes (architecture 5.3 and 12.5).

A block module (bowgm/blocks/NAME.py) gives: DIMS (its [search] lists), ALLOW (the search's
allowance for drawing in fingers, per figure), SCALE_MOVES (the rows that more current
mends), candidate(ctx, x) -> (cost, shortfall, record), devices_for(spec, x, rec, tab, typ),
design_record(spec, x, rec) and predict(sizing, corner, tables_root).

At fixed current densities every width and current of a candidate scales with I7: the gains
and the CMIR bounds do not move with it, gm, gds and the device capacitances grow in
proportion. The bias comes from RB and M6 (architecture 2.1), so each corner's currents are
the typical ones times a ratio that the candidate fixes (vdd = VGS6 + I6 RB at each corner).
"""
import math
from fractions import Fraction
from math import gcd

from bowgm import twostage
from bowgm.kit import GRID_UM, DrawError, check_drawable, generator_limits, kit_mismatch
from bowgm.spice import load_study
from bowgm.tables import RES_W_UM, TableLookupError, Tables

KIT = "sky130"
MAX_DESCENT = 40
BUMPS = 20                # 3% steps of the current after quantisation
BUMP = 1.03
QUANTISED = 40            # cheapest candidates drawn in fingers and predicted from their sizes


class DesignError(Exception):
    pass


# ---------------------------------------------------------------- drawn devices


def wl(dev):
    return dev["w_um"] / dev["l_um"]


def flav(dev):
    return dev["model"].replace("sky130_fd_pr__", "")


def bias_current(tab, devices, vdd):
    """I6 from vdd = VGS6(I6) + I6 RB (the enable switch's drop neglected): bisection."""
    m6, rb = devices["M6"], tab.resistor(devices["RB"]["l_um"])
    lo, hi = 1e-9, vdd / rb
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        vgs = tab.at_density(flav(m6), m6["l_um"], mid / wl(m6))["vgs"]
        if vgs + mid * rb > vdd:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def dev_point(tab, dev, i_d):
    return twostage.point(tab, flav(dev), dev["l_um"], dev["w_um"], i_d)


def drawn_points(tab, dev, vdd):
    """The bias currents from RB and M6 at a corner, and the points of M1 (= M2), M4 (= M3),
    M5, M7 and M8 at their drawn sizes: ((i6, i7, i8), points)."""
    i6 = bias_current(tab, dev, vdd)
    i7 = i6 * wl(dev["M7"]) / wl(dev["M6"])
    i8 = i6 * wl(dev["M8"]) / wl(dev["M6"])
    pts = {"M1": dev_point(tab, dev["M1"], i7 / 2), "M4": dev_point(tab, dev["M4"], i7 / 2),
           "M5": dev_point(tab, dev["M5"], i8), "M7": dev_point(tab, dev["M7"], i7),
           "M8": dev_point(tab, dev["M8"], i8)}
    return (i6, i7, i8), pts


def geometry(dev, name):
    return (flav(dev[name]), dev[name]["l_um"], dev[name]["w_um"])


def quantise(w_um, finger, multiple=1):
    return max(multiple, int(round(w_um / finger / multiple)) * multiple)


def mos(model, w_finger, l_um, nf):
    w_finger = round(w_finger / GRID_UM) * GRID_UM
    return {"model": f"sky130_fd_pr__{model}", "w_um": round(w_finger * nf, 6), "l_um": l_um, "nf": nf,
            "w_finger_um": round(w_finger, 6), "m": 1}


def on_grid(x):
    return round(round(x / GRID_UM) * GRID_UM, 6)


def res_l(l_um):
    """A resistor's drawn length on the grid, at least the kit generator's smallest: a
    shorter one is drawn at that length (the predictions from the drawn sizes carry it)."""
    return max(on_grid(l_um), generator_limits("sky130_fd_pr__res_xhigh_po_0p35")["lmin"])


def one_row(nfs):
    """The finger counts fit one mirror-symmetric row (layout/place.py): some piece size
    divides them all and leaves at most one odd piece count."""
    g = 0
    for n in nfs:
        g = gcd(g, n)
    return any(g % d == 0 and sum((n // d) % 2 for n in nfs) <= 1 for d in range(g, 0, -1))


def two_stage_devices(spec, x, s_amp, tab, typ):
    """M1 to M8, the switches and RB for a candidate at I7 = s_amp (tt). The layout draws M3
    and M4 in one mirror-symmetric row (an even finger count), and M6, M7 and M8 in one row
    with at most one odd piece count (layout/place.py); M5 keeps the zero-offset ratio
    (W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7 (Operational Amplifier, section II) and M8 the ratio
    I8/I7, which may be a fraction (I8 = I7/2: M5 equal to M4)."""
    k, r7 = Fraction(x["i8_over_i7"]).limit_denominator(8), int(x["i7_over_i6"])
    dens1 = tab.density_at_gm_id(spec["pair"], x["l_pair"], x["gm_id_pair"])
    dens5 = tab.density_at_gm_id(spec["load"], x["l_load"], x["gm_id_out"])
    dens7 = tab.density_at_gm_id(spec["mirror"], x["l_mirror"], x["gm_id_mirror"])
    i1, i6 = s_amp / 2, s_amp / r7
    nf1 = quantise(i1 / dens1 * x["l_pair"], spec["finger_pair"], int(spec["pair_fingers_multiple"]))
    nf4 = quantise(i1 / dens5 * x["l_load"], spec["finger_load"], 2)
    while (2 * k * nf4).denominator != 1:
        nf4 += 2
    nf6 = quantise(i6 / dens7 * x["l_mirror"], spec["finger_mirror"], 2 if r7 % 2 else 1)
    while (k * r7 * nf6).denominator != 1 or not one_row([nf6, nf6 * r7, int(k * r7 * nf6)]):
        nf6 += 1
    dev = {
        "M1": mos(spec["pair"], spec["finger_pair"], x["l_pair"], nf1),
        "M2": mos(spec["pair"], spec["finger_pair"], x["l_pair"], nf1),
        "M3": mos(spec["load"], spec["finger_load"], x["l_load"], nf4),
        "M4": mos(spec["load"], spec["finger_load"], x["l_load"], nf4),
        "M5": mos(spec["load"], spec["finger_load"], x["l_load"], int(nf4 * 2 * k)),
        "M6": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], nf6),
        "M7": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], nf6 * r7),
        "M8": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], int(nf6 * r7 * k)),
    }
    for name, (model, w, l_um) in spec["switches"].items():
        dev[name] = mos(model, w, l_um, 1)
    # RB from I6 at tt with VGS6 at M6's drawn density
    vgs6 = tab.at_density(spec["mirror"], x["l_mirror"], i6 / wl(dev["M6"]))["vgs"]
    dev["RB"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM,
                 "l_um": res_l(tab.res_length((typ["vdd"] - vgs6) / i6)), "m": 1}
    return dev


# ---------------------------------------------------------------- the unit model


class Context:
    """What the search reads once: the corners, their tables, the targets and the kit's
    threshold mismatch of the pair's and the loads' flavours."""

    def __init__(self, spec, corners, tables_root, needs, cm_low_max):
        self.spec, self.corners, self.needs = spec, corners, needs
        self.cm_low_max = cm_low_max           # {corner: highest allowed lower CMIR bound}
        self.tabs = {c["name"]: Tables(tables_root, c["name"]) for c in corners}
        self.typ = next(c for c in corners if c["name"] == "tt")
        self.avt = kit_mismatch(KIT, (f"sky130_fd_pr__{spec['pair']}", f"sky130_fd_pr__{spec['load']}"))
        self.evaluated = 0

    def ratio(self, name, what):
        """A passive's value at corner NAME over its typical value: the sheet resistance
        (RB, Rz) or a 20 um MIM square (Cc)."""
        a, b = self.tabs[name], self.tabs["tt"]
        if what == "res":
            return a.passive["rsh_ohm_sq"] / b.passive["rsh_ohm_sq"]
        return a.mim(20.0, 20.0) / b.mim(20.0, 20.0)


def bias_ratio(tab, mirror, l_um, dens6, vdd, head_tt, r_ratio):
    """I6 at a corner over I6 at tt, scale-free: vdd = VGS6(rho dens6) + rho head_tt r_ratio,
    where head_tt = VDD - VGS6 at tt is I6 RB there."""
    lo, hi = 0.05, 20.0
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if tab.at_density(mirror, l_um, mid * dens6)["vgs"] + mid * head_tt * r_ratio > vdd:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def unit(ctx, x):
    """Scale-free part of a candidate: per corner, the device points for I7 = 1 A at tt (the
    widths and currents scale together from there), the bias ratio and the geometry of M1
    and M4 (for Pelgrom's offset and the CMIR bounds)."""
    s = ctx.spec
    tt = ctx.tabs["tt"]
    dens1 = tt.density_at_gm_id(s["pair"], x["l_pair"], x["gm_id_pair"])
    dens5 = tt.density_at_gm_id(s["load"], x["l_load"], x["gm_id_out"])
    dens7 = tt.density_at_gm_id(s["mirror"], x["l_mirror"], x["gm_id_mirror"])
    k, r7 = x["i8_over_i7"], x["i7_over_i6"]
    head_tt = ctx.typ["vdd"] - tt.at_density(s["mirror"], x["l_mirror"], dens7)["vgs"]
    if head_tt <= 0:
        raise TableLookupError("VGS6 at tt is above vdd")
    w = {"M1": x["l_pair"] * 0.5 / dens1, "M4": x["l_load"] * 0.5 / dens5, "M5": x["l_load"] * k / dens5,
         "M7": x["l_mirror"] / dens7, "M8": x["l_mirror"] * k / dens7}
    fl = {"M1": (s["pair"], x["l_pair"]), "M4": (s["load"], x["l_load"]), "M5": (s["load"], x["l_load"]),
          "M7": (s["mirror"], x["l_mirror"]), "M8": (s["mirror"], x["l_mirror"])}
    out = {}
    for c in ctx.corners:
        name = c["name"]
        tab = ctx.tabs[name]
        rho = bias_ratio(tab, s["mirror"], x["l_mirror"], dens7, c["vdd"], head_tt, ctx.ratio(name, "res")) \
            if name != "tt" else 1.0
        cur = {"M1": rho / 2, "M4": rho / 2, "M5": k * rho, "M7": rho, "M8": k * rho}
        pts = {n: twostage.point(tab, fl[n][0], fl[n][1], w[n], cur[n]) for n in cur}
        out[name] = {"pts": pts, "rho": rho, "cc_ratio": ctx.ratio(name, "cap"),
                     "m1_dev": (s["pair"], x["l_pair"], w["M1"]), "m4_dev": (s["load"], x["l_load"], w["M4"])}
    out["_k"], out["_r7"] = k, r7
    return out


def scaled_corner(u, name, s_amp):
    """The unit model of one corner at I7 = s_amp (tt): (points, (i6, i7, i8), M1's and M4's
    geometry)."""
    uc = u[name]
    k, r7, rho = u["_k"], u["_r7"], uc["rho"]
    pts = {n: twostage.scaled(p, s_amp) for n, p in uc["pts"].items()}
    cur = (rho * s_amp / r7, rho * s_amp, rho * s_amp * k)
    m1 = (uc["m1_dev"][0], uc["m1_dev"][1], uc["m1_dev"][2] * s_amp)
    m4 = (uc["m4_dev"][0], uc["m4_dev"][1], uc["m4_dev"][2] * s_amp)
    return pts, cur, m1, m4


def shortfalls(ctx, pred, allow=None):
    """Each row's shortfall at its worst corner, as a fraction of its need (0: met). allow
    (the search's unit model) holds the allowance for drawing in fingers that a row must
    also clear, per figure."""
    miss = {}
    for fig, need in ctx.needs.items():
        worst = 0.0
        extra = (allow or {}).get(fig, 0.0)
        for c in ctx.corners:
            if need.get("corners") and c["name"] not in need["corners"]:
                continue
            for key in need["keys"]:
                v = pred[c["name"]][key]
                gap = (need["need"] + extra - v) if need["kind"] == "min" else (v - need["need"] + extra)
                worst = max(worst, gap / abs(need["need"]))
        miss[fig] = worst
    worst = 0.0
    for c in ctx.corners:
        low, high = pred[c["name"]]["cmir_low_v"], pred[c["name"]]["cmir_high_v"]
        worst = max(worst, (low - ctx.cm_low_max[c["name"]]) / 0.1,
                    (c["params"]["vhi"] + ctx.spec["cmir"] - high) / 0.1)
    miss["cmir"] = worst
    return miss


def raise_for_area(ctx, at_scale, s_amp, *args):
    """The thermal noise and Pelgrom's offset fall as 1/sqrt(I7) at fixed densities (gm1 and
    the areas grow with the current): the current raised by the square of the excess."""
    for fig, key in (("noise.vn_nv", "vn_thermal_nv"), ("offset.vos_mv", "vos_sigma_mv")):
        need = ctx.needs.get(fig)
        if not need:
            continue
        pred = at_scale(s_amp, *args)
        at = [c["name"] for c in ctx.corners if not need.get("corners") or c["name"] in need["corners"]]
        worst = max(pred[c][key] for c in at)
        if worst > need["need"]:
            s_amp *= (worst / need["need"]) ** 2 * 1.002
    return s_amp


# ---------------------------------------------------------------- the search


def rank(result):
    cost, short, _ = result
    return (0, cost) if short == 0 else (1, short)


def search(ctx, blk):
    """Coordinate descent over the [search] lists from three starts; every candidate kept."""
    lists = [ctx.spec["search"][d] for d in blk.DIMS]
    seen = {}

    def ev(idx):
        if idx not in seen:
            seen[idx] = blk.candidate(ctx, {d: lists[i][idx[i]] for i, d in enumerate(blk.DIMS)})
        return seen[idx]

    starts = []
    for frac in (0.5, 0.25, 0.75, 0.0, 1.0):
        starts.append(tuple(min(len(v) - 1, int(frac * (len(v) - 1) + 0.5)) for v in lists))
    for start in dict.fromkeys(starts):
        cur = start
        for _ in range(MAX_DESCENT):
            best = cur
            for i, v in enumerate(lists):
                for step in (-1, 1):
                    j = cur[i] + step
                    if 0 <= j < len(v):
                        nb = cur[:i] + (j,) + cur[i + 1:]
                        if rank(ev(nb)) < rank(ev(best)):
                            best = nb
            if best == cur:
                break
            cur = best
    ordered = sorted(seen.items(), key=lambda kv: (rank(kv[1]), kv[0]))
    return ordered, len(seen)


def design(blk, spec, ctx, tables_root, summary):
    """The search, then the quantised sizings of its cheapest candidates: each is drawn in
    fingers and predicted from its own drawn sizes, with the current raised in 3% steps
    until those predictions meet every row; the cheapest that does wins. Returns (sizing
    body, predictions, the search's record); raises DesignError with the least-missing
    record when none meets every row."""
    ordered, count = search(ctx, blk)
    summary = {"candidates": count, "lists": {d: ctx.spec["search"][d] for d in blk.DIMS}, **summary,
               "quantised": 0}
    met = [rec for _, (cost, short, rec) in ordered if short == 0 and "pred" in rec][:QUANTISED]
    drawn = []
    for rec in met:
        summary["quantised"] += 1
        got = quantised(blk, spec, ctx, tables_root, rec)
        if got:
            drawn.append(got)
    best = cheapest(drawn)
    if best is None:
        _, (cost, short, rec) = ordered[0]
        if met:
            # every unit candidate met the rows but none survived quantisation: show the
            # cheapest one's quantised misses
            got = quantised(blk, spec, ctx, tables_root, met[0], keep=True)
            if got:
                rec = {**met[0], "pred": got[1], "x": met[0]["x"]}
        raise DesignError(rec, summary)
    return best[0], best[1], summary


def cheapest(drawn):
    """The (body, predictions, worst idd) of least worst-corner idd; None for none."""
    return min(drawn, key=lambda d: d[2]) if drawn else None


def quantised(blk, spec, ctx, tables_root, rec, keep=False):
    """(body, predictions, worst idd) of a candidate drawn in fingers, the current raised in
    3% steps until its own predictions meet every row; None if BUMPS steps do not, or the
    kit's generators can't draw it (keep=True returns the last body and predictions)."""
    rec = dict(rec)
    last = None
    for _ in range(BUMPS):
        devices = blk.devices_for(spec, rec["x"], rec, ctx.tabs["tt"], ctx.typ)
        try:
            check_drawable(devices)
        except DrawError:
            return last if keep else None
        body = {"devices": devices, "design": blk.design_record(spec, rec["x"], rec)}
        try:
            pred = {c["name"]: blk.predict(body, c, tables_root) for c in ctx.corners}
        except (TableLookupError, ValueError):
            return last if keep else None
        last = (body, pred)
        miss = shortfalls(ctx, pred)
        if sum(miss.values()) == 0:
            return body, pred, max(p["idd_ua"] for p in pred.values())
        if any(v > 0 for k, v in miss.items() if k not in blk.SCALE_MOVES):
            break
        rec["s_amp"] *= BUMP
    return last if keep else None


def study(blk, body, spec_path, corners, tables_root):
    """Both CMIR bounds at the study corners of the spec file ([[study]]: the crossings of
    supply and temperature the specification does not name, architecture 2.4), with their
    distance to vlo and vhi: printed, judged against nothing."""
    typ = next(c for c in corners if c["name"] == "tt")
    entries = load_study(spec_path)
    out = {}
    for c in entries:
        p = blk.predict(body, {**c, "params": typ["params"]}, tables_root)
        out[c["name"]] = {"vdd_v": c["vdd"], "temp_c": c["temp"], "cmir_low_v": round(p["cmir_low_v"], 4),
                          "cmir_high_v": round(p["cmir_high_v"], 4),
                          "vlo_above_low_v": round(typ["params"]["vlo"] - p["cmir_low_v"], 4),
                          "vhi_below_high_v": round(p["cmir_high_v"] - typ["params"]["vhi"], 4)}
    return out
