"""The comparator (architecture 12.2): the OTA's two stages without Cc and Rz, sized by the
same search (bowgm.search) for the least supply current that meets the ramp delay, the
delay spread, the output levels, the CMIR against the ramp span and Pelgrom's offset at
every corner; predict(sizing, corner, tables_root) gives its figures at one corner.

Predictions per corner (design reviews NR-2 and NR-3):
- DC gain A1 A2 (One- and Two-Transistor Amplifiers: differential stage and common source).
- The poles of the lecture's model (Operational Amplifier, section III) with Cc = Cgd5 plus
  the wiring from n1 to out: with no Cc, M5's gate-drain capacitance is the Miller
  capacitor; the -3 dB frequency from the model's transfer function, and GBW = A0 x f(-3 dB).
- Slew per edge: falling I8/(C2 + Cc'); rising from M5's tabled large-signal current less
  M8's into C2 + Cc', between 20% and 80% of vdd (rise_slew), while n1 falls from its
  balance to the tail at (I2 - I1)/(C1 + Cc): the proof's 100 mV step does not switch the
  pair fully (Operational Amplifier, section IV: the tail's whole current only past V'),
  so I2 and I1 are the pair's split at that step (pair_split). M5's current is cut by the
  square law below saturation as out nears vdd (triode_fraction), and M8's rises with the
  bias line nb, kicked up by out's rise through M8 (bias_kick). A first run on the
  schematic at tt, ss_hot and ff_cold showed all three: n1 falling at 0.39, 0.28 and 0.52
  V/ns (I7/(C1 + Cc) gives 0.68, 0.53 and 0.89), I1 of 1.4, 1.5 and 1.3 uA through the
  step, M5 at 35 uA where its table gives 57 (tt, out at 80%), nb 30 mV over its DC value
  and M8 at 9.5 to 11.6 uA against I8 = 6.6 uA (tt).
- The delay under the ramp: the first stage's fall from vdd to its balance (first_stage_fall,
  with the dead zone of design review NR-2 as its R1 -> infinity limit, dead_zone, printed
  beside it), then the second stage's rise to vdd/2 (second_stage_time); at vlo and at vhi,
  where the tail current differs by gds7 times the shift of the tail node (the common
  mode's), and the offset's move with the common mode (cm_offset: the tail current follows
  the tail node, the sink's does not, so n1's balance moves), which sets most of the spread
  (the schematic's 1.0 to 2.3 ns against 1.0 to 1.6 ns from cm_offset in a first run at
  ss_hot with the mirrors at L = 1, 2 and 4 um).
- The output levels from the gain: out leaves the trip point by A0 vod, at most vdd/2, so
  its margin past 0.9 vdd (or under 0.1 vdd) is min(A0 vod, vdd/2) - 0.4 vdd.
- Both CMIR bounds and Pelgrom's offset as for the OTA.
"""
import math
import sys

from bowgm import equations as eq
from bowgm import search, twostage
from bowgm.search import DesignError, Context, drawn_points, geometry  # noqa: F401 (the block's API)
from bowgm.kit import kit_mismatch
from bowgm.tables import TableLookupError, Tables

CELL = "comparator"
PORTS = ["vdd", "vss", "inp", "inn", "out", "en"]
SWITCHES = ("MENS", "MENP", "MENN", "MPDB", "MPDN", "MPDO")
SCHEMA = {
    "margins": {"ramp_delay": "%", "delay_spread": "%", "supply_current": "%", "output_levels": "mV",
                "cmir": "mV", "offset_sigma": "%"},
    "choices": {"pair": "flavour", "load": "flavour", "mirror": "flavour", "finger_pair": "um",
                "finger_load": "um", "finger_mirror": "um", "pair_fingers_multiple": "x",
                "c_wire_n1": "fF", "c_wire_out": "fF", "c_wire_n1_out": "fF"},
    "search": {"gm_id_pair": "/V", "gm_id_out": "/V", "gm_id_mirror": "/V", "i8_over_i7": "x",
               "i7_over_i6": "x", "l_pair": "um", "l_load": "um", "l_mirror": "um"},
}
WHOLE = ("i7_over_i6", "pair_fingers_multiple")
PARAMS = ("cload", "vlo", "vhi", "slope", "vod")
FORMULAS = twostage.FORMULAS + ("dead_zone", "first_stage_fall", "second_stage_time", "cm_offset", "triode_fraction",
                                  "bias_kick")
HINTS = {"cmir_low": "a higher gm_id_pair or gm_id_mirror (less Veff1 and Veff7), or an lvt pair",
         "cmir_high": "lvt loads (choices.load), or a higher gm_id_out (less Veff3)"}
DIMS = tuple(SCHEMA["search"])
ROWS = {
    "ramp.delay_ns": (("delay_vlo_ns", "delay_vhi_ns"), "ramp_delay",
                      "less capacitance on n1 per gm1: a smaller M5 (a lower I8/I7 or a lower gm_id_out), a higher "
                      "gm_id_pair, or more current"),
    "ramp.spread_ns": (("spread_ns",), "delay_spread", "a longer l_mirror (less gds7/I7), more first-stage gain, a "
                                                        "higher gm_id_out"),
    "supply.idd_ua": (("idd_ua",), "supply_current", "a higher gm_id_pair, a larger i7_over_i6, a smaller I8/I7"),
    "levels.margin_v": (("margin_v",), "output_levels", "more gain: longer l_pair or l_load"),
    "offset.vos_mv": (("vos_sigma_mv",), "offset_sigma", "larger pair and load areas: longer l_pair or l_load"),
}
# The search's allowance for drawing in fingers, on top of the margins (per figure, in its
# unit): the comparator's fingers are small (1 and 2 um), so the drawn sizes move the delay
# by a fraction of a nanosecond.
ALLOW = {"ramp.delay_ns": 0.5, "levels.margin_v": 0.02}
SCALE_MOVES = ("ramp.delay_ns", "offset.vos_mv")                     # rows that more current mends
S_LO, S_HI = 0.2e-6, 200e-6                                          # I7 the bisection runs over, A
VGS_TABLE_MAX = 1.8                                                  # the tables sweep VGS to 1.8 V
STEP_V = 0.1                                                         # the slew bench's step of inp over inn
T_MAX = 2e-6                                                         # the delay's search window, s


# ---------------------------------------------------------------- predictions


def f3db(a0_unused, s1, s2):
    """The -3 dB frequency (rad/s) of 1/(1 + s1 s + s2 s^2): bisection in log w."""
    def gain(w):
        return abs(1 + 1j * s1 * w - s2 * w * w)
    lo, hi = 1e-3 / s1, 1e3 / s1
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if gain(mid) < math.sqrt(2):
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def pair_split(tab, m1_dev, i7, vid):
    """M2's current when inp stands vid over inn with the tail at I7: VGS2(I2) - VGS1(I7 - I2)
    = vid on the pair's table (bisection). Operational Amplifier, section IV: the pair gives
    the tail's whole current to one side only past V'."""
    fl, l_um, w_um = m1_dev
    def vgs(i):
        return tab.at_density(fl, l_um, i / (w_um / l_um))["vgs"]
    lo, hi = i7 / 2, i7
    for _ in range(40):
        mid = (lo + hi) / 2
        if vgs(mid) - vgs(i7 - mid) > vid:
            hi = mid
        else:
            lo = mid
    return lo


def rise_slew(tab, m5_kind, w5, vsg0, vsg_max, r_n1, c_out, vdd, sink, steps=400):
    """The rising edge's slope between 20% and 80% of vdd under a large input step: n1 falls
    at r_n1, so M5's VSG rises from its balance to its largest (n1 at the tail); M5's tabled
    current, cut by the square law where out leaves it less than Vdsat = 2 ID/gm
    (triode_fraction), less the sink's current sink(v) with out at v, charges out. Stepped
    in VSG, then at the largest VSG in steps of out of at most 0.5% of vdd (the time as the
    integral of c_out/I over out); out's 20% and 80% crossings are interpolated within a
    step. A net current that stops out short of 80% is an error."""
    levels = (0.2 * vdd, 0.8 * vdd)
    dvs = (vsg_max - vsg0) / steps if vsg_max > vsg0 else 0.0
    grid = [vsg0 + k * dvs for k in range(1, steps + 1)] if dvs else []
    i5, gm_id5 = tab.sweep_at_vgs(*m5_kind, w5, grid + [vsg_max])
    vdsat = [eq.veff_from_gm_id(float(g)) for g in gm_id5]
    def net(k, v):
        vds = vdd - v
        cut = 1.0 if vds >= vdsat[k] else eq.triode_fraction(vds, vdsat[k])
        return float(i5[k]) * cut - sink(v)
    t = v = 0.0
    marks = {}
    for k in range(len(grid)):
        dt = dvs / r_n1
        dv = max(net(k, v), 0.0) * dt / c_out
        for lv in levels:
            if lv not in marks and v < lv <= v + dv:
                marks[lv] = t + dt * (lv - v) / dv
        t, v = t + dt, v + dv
        if len(marks) == 2:
            return (levels[1] - levels[0]) / (marks[levels[1]] - marks[levels[0]])
    for lv in levels:
        if lv in marks:
            continue
        n = max(1, math.ceil((lv - v) / (0.005 * vdd)))
        dv = (lv - v) / n
        for _ in range(n):
            i = net(-1, v + dv / 2)
            if i <= 0:
                raise ValueError(f"the rising edge stops near {v + dv / 2:.3g} V, short of 80% of vdd")
            t, v = t + c_out * dv / i, v + dv
        marks[lv] = t
    return (levels[1] - levels[0]) / (marks[levels[1]] - marks[levels[0]])


def first_stage_time(a1, slope, tau, y0):
    """The time after the crossing at which n1 reaches its balance: first_stage_fall = 0
    (bisection; the fall rises through zero once)."""
    lo, hi = 0.0, T_MAX
    if eq.first_stage_fall(hi, a1, slope, tau, y0) < 0:
        return T_MAX
    for _ in range(80):
        mid = (lo + hi) / 2
        if eq.first_stage_fall(mid, a1, slope, tau, y0) >= 0:
            hi = mid
        else:
            lo = mid
    return hi


def figures(tab, pts, m1_dev, m4_dev, avt, wires, corner, currents):
    """Every predicted figure of one corner from its device points (shared by the search, on
    scaled unit points, and by predict, on the drawn sizes)."""
    p = corner["params"]
    vdd = corner["vdd"]
    m1, m4, m5, m7, m8 = (pts[n] for n in ("M1", "M4", "M5", "M7", "M8"))
    i6, i7, i8 = currents
    a1 = eq.pair_gain(m1["gm"], m1["gds"], m4["gds"])
    a2 = abs(eq.cs_mirror_gain(m5["gm"], m5["gds"], m8["gds"]))
    a0 = a1 * a2
    r1, r2 = 1 / (m1["gds"] + m4["gds"]), 1 / (m5["gds"] + m8["gds"])
    cc = m5["cgd"] + wires[2]
    c1 = (m5["cgg"] - m5["cgd"]) + m1["cdd"] + m4["cdd"] + wires[0]
    c2 = (m5["cdd"] - m5["cgd"]) + m8["cdd"] + p["cload"] + wires[1]
    s1 = eq.miller_rz_s1(m5["gm"], r1, r2, c1, c2, cc, 0.0)
    s2 = eq.miller_rz_s2(m5["gm"], r1, r2, c1, c2, cc, 0.0)
    w3 = f3db(a0, s1, s2)
    # the large-signal rise at the middle of the span: the bench's step splits the tail as
    # I2 and I1 = I7 - I2, so n1 falls at (I2 - I1)/(C1 + Cc) to the tail, where M5's VSG
    # reaches vdd - (vmid - VGS2 at I2); M8's gate line (C_nb: M6, M7 and M8's gates, M6 at
    # M7's density) is kicked by out's rise, and M8's current follows by gm8 (M6's diode,
    # some tens of ns on that line, is too slow to act within the edge)
    vmid = (p["vlo"] + p["vhi"]) / 2
    i2 = pair_split(tab, m1_dev, i7, STEP_V)
    vgs_pair = tab.at_density(m1_dev[0], m1_dev[1], i2 / (m1_dev[2] / m1_dev[1]))["vgs"]
    c_out = c2 + cc
    vsg_max = min(vdd - (vmid - vgs_pair), VGS_TABLE_MAX)
    c_nb = m7["cgg"] * (1 + i6 / i7) + m8["cgg"]
    cgg8 = m8["cgg"] - 2 * m8["cgd"]             # intrinsic: less both overlaps (Cgs0 = Cgd0)
    kick0 = eq.bias_kick(0.0, m8["cgd"], cgg8, m8["veff"], c_nb)
    kick_v = (eq.bias_kick(vdd, m8["cgd"], cgg8, m8["veff"], c_nb) - kick0) / vdd    # bias_kick is linear in out
    def sink(v):
        return i8 + m8["gm"] * (kick0 + kick_v * v)
    try:
        rise = rise_slew(tab, m4_dev[:2], m5["w"], m5["vgs"], vsg_max, (2 * i2 - i7) / (c1 + cc), c_out, vdd, sink)
    except ValueError:
        # an edge that stops short of 80% of vdd has no 20-80% slope: predicted as 0, which
        # the proof reports against the bench; no row of the specification reads the rising
        # slew, so it must not take a candidate out of the search
        rise = 0.0
    fall = i8 / c_out
    # the delay at each end of the span: the tail current moves with the tail node, which
    # follows the common mode: I7 +- gds7 (vhi - vlo)/2 about the middle; gm1 and the pair's
    # output conductance move with it. n1 starts its fall Y0 = VSG5 - Veff4 above its balance.
    y0 = max(m5["vgs"] - m4["veff"], 1e-3)
    delays = {}
    for end, sign in (("vlo", -1), ("vhi", 1)):
        k = 1 + sign * m7["gds"] * (p["vhi"] - p["vlo"]) / 2 / i7
        gm1, g_out = m1["gm"] * k, (m1["gds"] + m4["gds"]) * k
        a1_end = gm1 / g_out
        tb = first_stage_time(a1_end, p["slope"], (c1 + cc) / g_out, y0)
        t2 = eq.second_stage_time(c2 + cc, vdd, m5["gm"], a1_end, p["slope"])
        delays[end] = (tb + t2) * 1e9, tb * 1e9
    dead = eq.dead_zone(c1 + cc, y0, m1["gm"], p["slope"])
    # the offset moves with the common mode (cm_offset): at vhi the trip comes earlier by
    # dvos/slope, beside the delay's own change with the tail current
    dvos = eq.cm_offset(p["vhi"] - p["vlo"], m7["gds"] / i7, m5["gm"] / i8, a1)
    spread = abs(delays["vhi"][0] - delays["vlo"][0]) + dvos / p["slope"] * 1e9
    low, high = twostage.cmir_bounds(tab, m1_dev, m1, m4, m7, vdd)
    s_vt1 = avt[0] / math.sqrt(m1_dev[2] * m1_dev[1])
    s_vt3 = avt[1] / math.sqrt(m4_dev[2] * m4_dev[1])
    return {"a1": a1, "a2": a2, "gain_db": 20 * math.log10(a0), "f3db_khz": w3 / (2 * math.pi) / 1e3,
            "gbw_mhz": a0 * w3 / (2 * math.pi) / 1e6, "p1_hz": eq.miller_p1(m5["gm"], r1, r2, cc) / (2 * math.pi),
            "p2_mhz": eq.miller_p2(m5["gm"], c1, c2, cc) / (2 * math.pi) / 1e6,
            "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15, "cc_ff": cc * 1e15,
            "delay_vlo_ns": delays["vlo"][0], "delay_vhi_ns": delays["vhi"][0],
            "first_stage_ns": delays["vlo"][1], "dead_zone_ns": dead * 1e9,
            "spread_ns": spread, "cm_offset_mv": dvos * 1e3,
            "slew_rise_vus": rise / 1e6, "slew_fall_vus": fall / 1e6,
            "margin_v": min(a0 * p["vod"], vdd / 2) - 0.4 * vdd,
            "cmir_low_v": low, "cmir_high_v": high,
            "vos_sigma_mv": eq.random_offset_sigma(s_vt1, s_vt3, m1["gm"], m4["gm"]) * 1e3,
            "i6_ua": i6 * 1e6, "i7_ua": i7 * 1e6, "i8_ua": i8 * 1e6, "idd_ua": (i6 + i7 + i8) * 1e6,
            "gm1_us": m1["gm"] * 1e6, "gm5_us": m5["gm"] * 1e6}


def with_width(pts, widths):
    return {n: {**p, "w": widths[n]} for n, p in pts.items()}


def predict(sizing, corner, tables_root, wiring=True):
    """The predicted figures of a sizing at one corner, from that corner's tables and the
    sizing's own drawn sizes; wiring=False leaves out the spec's wiring (the schematic)."""
    for f in FORMULAS:
        eq.check(f)
    tab = Tables(tables_root, corner["name"])
    dev = sizing["devices"]
    currents, pts = drawn_points(tab, dev, corner["vdd"])
    pts = with_width(pts, {n: dev[n]["w_um"] for n in pts})
    wires = tuple(sizing["design"][k] * 1e-15 * wiring for k in ("c_wire_n1_ff", "c_wire_out_ff", "c_wire_n1_out_ff"))
    avt = kit_mismatch(search.KIT, (dev["M1"]["model"], dev["M3"]["model"]))
    return figures(tab, pts, geometry(dev, "M1"), geometry(dev, "M4"), avt, wires, corner, currents)


# ---------------------------------------------------------------- the search (bowgm.search)


def at_scale(ctx, u, s_amp):
    """Every corner's figures at I7 = s_amp (tt)."""
    wires = (ctx.spec["c_wire_n1"], ctx.spec["c_wire_out"], ctx.spec["c_wire_n1_out"])
    out = {}
    for c in ctx.corners:
        pts, cur, m1, m4 = search.scaled_corner(u, c["name"], s_amp)
        w5 = u[c["name"]]["w5"] * s_amp
        pts = with_width(pts, {n: (w5 if n == "M5" else 0.0) for n in pts})
        out[c["name"]] = figures(ctx.tabs[c["name"]], pts, m1, m4, ctx.avt, wires, c, cur)
    return out


def worst_delay(ctx, u, s_amp):
    pred = at_scale(ctx, u, s_amp)
    return max(max(p["delay_vlo_ns"], p["delay_vhi_ns"]) for p in pred.values())


def scale_for(ctx, u):
    """The least I7 (tt) whose worst delay meets its need less the allowance (the delay falls
    as the current rises), then raised for Pelgrom's offset; None if no current in
    [S_LO, S_HI] gives the delay."""
    need = ctx.needs.get("ramp.delay_ns")
    s_amp = S_LO
    if need:
        aim = need["need"] - ALLOW["ramp.delay_ns"]
        if worst_delay(ctx, u, S_HI) > aim:
            return None
        lo, hi = S_LO, S_HI
        if worst_delay(ctx, u, lo) <= aim:
            hi = lo
        for _ in range(40):
            if hi / lo < 1.002:
                break
            mid = math.sqrt(lo * hi)
            if worst_delay(ctx, u, mid) <= aim:
                hi = mid
            else:
                lo = mid
        s_amp = hi
    return search.raise_for_area(ctx, lambda s: at_scale(ctx, u, s), s_amp)


def candidate(ctx, x):
    """(cost, shortfall sum, record) of one candidate: the worst corner's idd in uA when every
    row is met (shortfall 0), else its shortfall, for the descent's ranking."""
    ctx.evaluated += 1
    try:
        u = search.unit(ctx, x)
        dens5 = ctx.tabs["tt"].density_at_gm_id(ctx.spec["load"], x["l_load"], x["gm_id_out"])
        for c in ctx.corners:
            u[c["name"]]["w5"] = x["l_load"] * x["i8_over_i7"] / dens5
        s_amp = scale_for(ctx, u)
        if s_amp is None:
            s_amp = S_HI                  # no current gives the delay: ranked by its shortfall there
        pred = at_scale(ctx, u, s_amp)
    except (TableLookupError, ValueError) as err:
        return (math.inf, math.inf, {"x": x, "error": str(err)})
    miss = search.shortfalls(ctx, pred, allow=ALLOW)
    idd = max(p["idd_ua"] for p in pred.values())
    rec = {"x": x, "s_amp": s_amp, "pred": pred, "miss": miss, "idd": idd}
    total = sum(miss.values())
    return (idd, 0.0, rec) if total == 0 else (math.inf, total, rec)


def devices_for(spec, x, rec, tab, typ):
    """Drawn devices for a candidate at I7 = rec["s_amp"] (tt): the two stages and the bias."""
    dev = search.two_stage_devices(spec, x, rec["s_amp"], tab, typ)
    order = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", *spec["switches"], "RB"]
    return {name: dev[name] for name in order}


def design(spec, ctx, tables_root):
    return search.design(sys.modules[__name__], spec, ctx, tables_root,
                         {"current": f"I7 by bisection from {S_LO * 1e6:g} to {S_HI * 1e6:g} uA on the worst delay"})


def design_record(spec, x, rec):
    return {"c_wire_n1_ff": round(spec["c_wire_n1"] * 1e15, 6), "c_wire_out_ff": round(spec["c_wire_out"] * 1e15, 6),
            "c_wire_n1_out_ff": round(spec["c_wire_n1_out"] * 1e15, 6), "i7_tt_ua": round(rec["s_amp"] * 1e6, 4),
            **{d: x[d] for d in DIMS}}


def study(body, spec_path, corners, tables_root):
    return search.study(sys.modules[__name__], body, spec_path, corners, tables_root)
