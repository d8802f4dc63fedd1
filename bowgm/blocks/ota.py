"""The OTA (architecture 2): design(spec, ctx), the search for the least supply current, and
predict(sizing, corner, tables_root), the figures of a sizing at one corner.

Procedure (Operational Amplifier, sections II to IV; One- and Two-Transistor Amplifiers,
differential input stage):
- A candidate is one choice from each list of the spec's [search]: gm/ID of the pair (M1,
  M2), of the load and second stage (M3, M4, M5, one density) and of the mirrors (M6, M7,
  M8, one density), the current ratios I8/I7 and I7/I6, and the lengths of the three groups.
  (W/L)4 follows from the zero-offset ratio (W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7 (section II),
  so M4 and M5 share a density.
- At fixed densities every width and current scales with I7: the gains and the CMIR bounds
  do not move with it, and gm, gds and the device capacitances grow in proportion. The
  bias comes from RB and M6 (architecture 2.1), so each corner's currents are the typical
  ones times a ratio that the candidate fixes (vdd = VGS6 + I6 RB at each corner).
- For each candidate, Cc runs over a logarithmic grid (then a bisection): at each Cc the
  current I7 is the least that gives the unity-gain frequency (the crossover of the
  seeds' two-pole model with Rz's zero and pole, section III) and both slew rates (section
  IV) at every corner with their margins; the phase margin, the gain and the CMIR bounds
  are then judged at every corner. The candidate's cost is the worst corner's supply
  current at the least current that meets every row.
- The search is a coordinate descent over the lists (each step tries the neighbours of
  the best candidate in every list) from three starts; every candidate evaluated is kept,
  and the cheapest that meets every row wins. The sizes are then quantised to fingers,
  the sizing is predicted from its own drawn sizes at every corner, and the current is
  raised in 3% steps until those predictions meet every row.
"""
import math

from bowgm import equations as eq
from bowgm.spice import load_study
from bowgm import twostage
from bowgm.kit import GRID_UM, DrawError, check_drawable, generator_limits, kit_mismatch
from bowgm.tables import RES_W_UM, TableLookupError, Tables

CELL = "ota"
KIT = "sky130"
PORTS = ["vdd", "vss", "inp", "inn", "out", "en"]
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
SWITCHES = ("MENS", "MENP", "MENN", "MPDB", "MPDN", "MPDO")
SCHEMA = {
    "margins": {"unity_gain_freq": "%", "slew_rate": "%", "supply_current": "%", "phase_margin": "deg",
                "dc_gain": "dB", "cmir": "mV", "input_noise": "%", "offset_sigma": "%"},
    "choices": {"pair": "flavour", "load": "flavour", "mirror": "flavour", "finger_pair": "um",
                "finger_load": "um", "finger_mirror": "um", "pair_fingers_multiple": "x", "rz_cancels_p2": "x",
                "c_wire_n1": "fF", "c_wire_out": "fF", "c_wire_d1": "fF", "lowest_input_cm": "param"},
    "search": {"gm_id_pair": "/V", "gm_id_out": "/V", "gm_id_mirror": "/V", "i8_over_i7": "x",
               "i7_over_i6": "x", "l_pair": "um", "l_load": "um", "l_mirror": "um"},
}
WHOLE = ("i8_over_i7", "i7_over_i6", "pair_fingers_multiple")
PARAMS = ("cload", "vlo", "vhi")
FORMULAS = twostage.FORMULAS
HINTS = {"cmir_low": "a higher gm_id_pair or gm_id_mirror (less Veff1 and Veff7), or an lvt pair",
         "cmir_high": "lvt loads (choices.load), or a higher gm_id_out (less Veff3)"}
DIMS = tuple(SCHEMA["search"])
# Rows of the specification the equations predict: figure -> (predicted keys, margin key,
# what moves it). The CMIR bounds are judged against the corner's vlo and vhi and the
# lowest input common mode in use (choices.lowest_input_cm).
ROWS = {
    "loop.gain_db": (("gain_db",), "dc_gain", "longer l_pair or l_load in [search], or a higher gm_id_pair or gm_id_out"),
    "loop.ugf_mhz": (("ugf_mhz",), "unity_gain_freq",
                     "more current (the search found no candidate that gives it within the supply limit), less wiring on n1 and out, or a lower gm_id_out"),
    "loop.pm_deg": (("pm_deg",), "phase_margin", "a larger I8/I7 (i8_over_i7), a lower gm_id_out, or shorter l_load"),
    "step.slew_vus": (("slew_rise_vus", "slew_fall_vus"), "slew_rate", "a lower gm_id_pair (more I7 per gm1), or a larger i8_over_i7"),
    "supply.idd_ua": (("idd_ua",), "supply_current", "a higher gm_id_pair, a larger i7_over_i6, or a lower UGF margin"),
    "noise.vn_nv": (("vn_thermal_nv",), "input_noise", "more gm1: a higher gm_id_pair or more current"),
    "offset.vos_mv": (("vos_sigma_mv",), "offset_sigma", "larger pair and load areas: longer l_pair or l_load, or more current"),
}
CC_GRID = 16              # points of the Cc grid, logarithmic from CC_MIN to the largest MIM
CC_MIN_F = 0.1e-12
CC_BISECT = 6
UGF_AIM = 2e-3            # the current aims this far above the needed unity-gain frequency
MAX_DESCENT = 40
BUMPS = 20                # 3% steps of the current after quantisation
BUMP = 1.03
QUANTISED = 40            # cheapest candidates drawn in fingers and predicted from their sizes
# The search's allowance for quantisation on top of the margins: drawn in fingers, a
# candidate's gain moved by up to 1.2 dB and its phase margin by up to 2.9 deg (the cheapest
# candidate of a first run on the OTA's specification).
ALLOW = {"loop.gain_db": 1.5, "loop.pm_deg": 3.0}
SCALE_MOVES = ("loop.ugf_mhz", "step.slew_vus")   # rows that more current mends


class DesignError(Exception):
    pass


# ---------------------------------------------------------------- predictions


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


def figures(tab, points, m1_dev, cc, rz, cload, wires, vdd, temp_c, currents, m4_dev=None, avt=None):
    """Every predicted figure of one corner from its device points (shared by the search,
    on scaled unit points, and by predict, on the drawn sizes). With m4_dev and avt (the
    kit's threshold mismatch of the pair's and the loads' flavours, V um), the offset's sigma
    by Pelgrom's law through random_offset_sigma (Operational Amplifier, section II)."""
    m1, m4, m5, m7, m8 = (points[n] for n in ("M1", "M4", "M5", "M7", "M8"))
    ss = twostage.small_signal(m1, m1, m4, m5, m8, cc, rz, cload, wires[0], wires[1], wires[2])
    i6, i7, i8 = currents
    # the sink discharges the whole output node on a falling edge: C2 (the load, the drains
    # and the wiring) and Cc'
    rise, fall = twostage.slews(i7, i8, ss["cc_eff_ff"] * 1e-15, ss["c2_ff"] * 1e-15)
    low, high = twostage.cmir_bounds(tab, m1_dev, m1, m4, m7, vdd)
    noise = eq.thermal_noise(m1["gm"], m4["gm"], temp_c + 273.15)
    vos = None
    if m4_dev and avt:
        s1 = avt[0] / math.sqrt(m1_dev[2] * m1_dev[1])
        s3 = avt[1] / math.sqrt(m4_dev[2] * m4_dev[1])
        vos = eq.random_offset_sigma(s1, s3, m1["gm"], m4["gm"]) * 1e3
    return {**ss, "vos_sigma_mv": vos, "i6_ua": i6 * 1e6, "i7_ua": i7 * 1e6, "i8_ua": i8 * 1e6, "idd_ua": (i6 + i7 + i8) * 1e6,
            "gm1_us": m1["gm"] * 1e6, "gm3_us": m4["gm"] * 1e6, "gm5_us": m5["gm"] * 1e6,
            "slew_rise_vus": rise, "slew_fall_vus": fall, "cmir_low_v": low, "cmir_high_v": high,
            "vn_thermal_nv": math.sqrt(noise) * 1e9}


def predict(sizing, corner, tables_root, wiring=True):
    """The predicted figures of a sizing at one corner, from that corner's tables and the
    sizing's own drawn sizes (bias from RB and M6, Cc and the resistors from the passives).
    wiring=False leaves out the wiring capacitance of the spec's choices: the schematic's
    case, against which the proof compares."""
    twostage.check_formulas()
    tab = Tables(tables_root, corner["name"])
    dev = sizing["devices"]
    design = sizing["design"]
    cload = corner["params"]["cload"]
    i6 = bias_current(tab, dev, corner["vdd"])
    i7 = i6 * wl(dev["M7"]) / wl(dev["M6"])
    i8 = i6 * wl(dev["M8"]) / wl(dev["M6"])
    pts = {"M1": dev_point(tab, dev["M1"], i7 / 2), "M4": dev_point(tab, dev["M4"], i7 / 2),
           "M5": dev_point(tab, dev["M5"], i8), "M7": dev_point(tab, dev["M7"], i7),
           "M8": dev_point(tab, dev["M8"], i8)}
    cc = tab.mim(dev["Cc"]["w_um"], dev["Cc"]["l_um"])
    rz = tab.resistor(dev["Rz"]["l_um"])
    wires = tuple(design[k] * 1e-15 * wiring for k in ("c_wire_n1_ff", "c_wire_out_ff", "c_wire_d1_ff"))
    avt = kit_mismatch(KIT, (dev["M1"]["model"], dev["M3"]["model"]))
    out = figures(tab, pts, (flav(dev["M1"]), dev["M1"]["l_um"], dev["M1"]["w_um"]), cc, rz, cload, wires,
                  corner["vdd"], corner["temp"], (i6, i7, i8),
                  m4_dev=(flav(dev["M4"]), dev["M4"]["l_um"], dev["M4"]["w_um"]), avt=avt)
    out.update({"cc_pf": cc * 1e12, "rz_kohm": rz / 1e3, "rb_kohm": tab.resistor(dev["RB"]["l_um"]) / 1e3})
    return out


# ---------------------------------------------------------------- the search's unit model


class Context:
    """What the search reads once: the corners, their tables and the targets."""

    def __init__(self, spec, corners, tables_root, needs, cm_low_max):
        self.spec, self.corners, self.needs = spec, corners, needs
        self.cm_low_max = cm_low_max           # {corner: highest allowed lower CMIR bound}
        self.tabs = {c["name"]: Tables(tables_root, c["name"]) for c in corners}
        self.typ = next(c for c in corners if c["name"] == "tt")
        tt = self.tabs["tt"]
        self.cc_max = tt.mim(30.0, 30.0)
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
    widths and currents scale together from there), the bias ratio and the CMIR bounds."""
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
        low, high = twostage.cmir_bounds(tab, (s["pair"], x["l_pair"], w["M1"]), pts["M1"], pts["M4"], pts["M7"],
                                         c["vdd"])
        out[name] = {"pts": pts, "rho": rho, "cc_ratio": ctx.ratio(name, "cap"), "cmir": (low, high),
                     "m1_dev": (s["pair"], x["l_pair"], w["M1"]), "m4_dev": (s["load"], x["l_load"], w["M4"])}
    out["_k"], out["_r7"] = k, r7
    return out


def at_scale(ctx, u, x, s_amp, cc_tt):
    """Every corner's figures at I7 = s_amp (tt) and Cc = cc_tt (tt)."""
    k, r7 = u["_k"], u["_r7"]
    cload = ctx.typ["params"]["cload"]
    gm5_tt = u["tt"]["pts"]["M5"]["gm"] * s_amp
    rz_tt = ctx.spec["rz_cancels_p2"] * (1 + cload / cc_tt) / gm5_tt
    wires = (ctx.spec["c_wire_n1"], ctx.spec["c_wire_out"], ctx.spec["c_wire_d1"])
    out = {}
    for c in ctx.corners:
        name = c["name"]
        uc = u[name]
        pts = {n: twostage.scaled(p, s_amp) for n, p in uc["pts"].items()}
        rho = uc["rho"]
        cur = (rho * s_amp / r7, rho * s_amp, rho * s_amp * k)
        rz = rz_tt * ctx.ratio(name, "res")
        m1_dev = (uc["m1_dev"][0], uc["m1_dev"][1], uc["m1_dev"][2] * s_amp)
        m4_dev = (uc["m4_dev"][0], uc["m4_dev"][1], uc["m4_dev"][2] * s_amp)
        out[name] = figures(ctx.tabs[name], pts, m1_dev, cc_tt * uc["cc_ratio"], rz,
                            c["params"]["cload"], wires, c["vdd"], c["temp"], cur, m4_dev=m4_dev, avt=ctx.avt)
    return out


def shortfalls(ctx, pred, allow=False):
    """Each row's shortfall at its worst corner, as a fraction of its need (0: met). With
    allow=True (the search's unit model) the gain and phase margin must also clear the
    allowance for quantisation (ALLOW): the drawn fingers move both."""
    miss = {}
    for fig, need in ctx.needs.items():
        worst = 0.0
        extra = ALLOW.get(fig, 0.0) if allow else 0.0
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


def scale_for(ctx, u, cc_tt):
    """The least I7 (tt) that meets the unity-gain frequency and both slew rates at every
    corner with their margins, at Cc = cc_tt: a fixed-point iteration on the crossover
    (which grows about in proportion), then the slew floors in closed form."""
    ugf_need = ctx.needs.get("loop.ugf_mhz", {}).get("need")
    slew_need = ctx.needs.get("step.slew_vus", {}).get("need")
    gm1 = min(u[c["name"]]["pts"]["M1"]["gm"] for c in ctx.corners)
    s_amp = (2 * math.pi * (ugf_need or 1.0) * 1e6 * cc_tt) / gm1
    if ugf_need:
        aim = ugf_need * (1 + UGF_AIM)
        for _ in range(12):
            pred = at_scale(ctx, u, None, s_amp, cc_tt)
            worst = min(p["ugf_mhz"] for p in pred.values())
            if ugf_need <= worst <= aim * (1 + UGF_AIM):
                break
            s_amp *= aim / worst
            if s_amp > 0.1:
                return None
        else:
            return None
    if slew_need:
        # rise: rho S/(Cc + S cgd5) >= need; fall: k rho S/(C2 + Cc') >= need with
        # C2 + Cc' = CL + wiring + Cc + S (cdd5 + cdd8) (per unit current, cgd5 cancels)
        need = slew_need * 1e6
        k = u["_k"]
        for c in ctx.corners:
            uc = u[c["name"]]
            rho, pts = uc["rho"], uc["pts"]
            cc = cc_tt * uc["cc_ratio"]
            fixed_out = c["params"]["cload"] + ctx.spec["c_wire_out"] + cc
            per_out = pts["M5"]["cdd"] + pts["M8"]["cdd"]
            for room, load in ((rho - need * pts["M5"]["cgd"], cc), (k * rho - need * per_out, fixed_out)):
                if room <= 0:
                    return None
                s_amp = max(s_amp, need * load / room * 1.0005)
    # the thermal noise and Pelgrom's offset fall as 1/sqrt(I7) at fixed densities (gm1 and the
    # areas grow with the current): raise the current by the square of the excess
    for fig, key in (("noise.vn_nv", "vn_thermal_nv"), ("offset.vos_mv", "vos_sigma_mv")):
        need = ctx.needs.get(fig)
        if not need:
            continue
        pred = at_scale(ctx, u, None, s_amp, cc_tt)
        at = [c["name"] for c in ctx.corners if not need.get("corners") or c["name"] in need["corners"]]
        worst = max(pred[c][key] for c in at)
        if worst > need["need"]:
            s_amp *= (worst / need["need"]) ** 2 * 1.002
    return s_amp


def candidate(ctx, x):
    """(cost, shortfall sum, record) of one candidate: the worst corner's idd in uA when every
    row is met (shortfall 0), else the least shortfall found, for the descent's ranking."""
    ctx.evaluated += 1
    try:
        u = unit(ctx, x)
    except (TableLookupError, ValueError) as err:
        return (math.inf, math.inf, {"x": x, "error": str(err)})
    grid = [CC_MIN_F * (ctx.cc_max / CC_MIN_F) ** (i / (CC_GRID - 1)) for i in range(CC_GRID)]
    results = []

    def at(cc):
        try:
            s_amp = scale_for(ctx, u, cc)
            if s_amp is None:
                return None
            pred = at_scale(ctx, u, x, s_amp, cc)
        except (TableLookupError, ValueError):
            return None
        miss = shortfalls(ctx, pred, allow=True)
        total = sum(miss.values())
        idd = max(p["idd_ua"] for p in pred.values())
        rec = {"x": x, "cc": cc, "s_amp": s_amp, "pred": pred, "miss": miss, "idd": idd}
        results.append((total, idd, rec))
        return rec

    recs = [at(cc) for cc in grid]
    ok = [i for i, r in enumerate(recs) if r and sum(r["miss"].values()) == 0]
    if ok:
        i = min(ok, key=lambda j: recs[j]["idd"])
        # bisect towards the smaller neighbour (less Cc, less current) while rows hold
        if i > 0:
            lo, hi = grid[i - 1], grid[i]
            for _ in range(CC_BISECT):
                mid = math.sqrt(lo * hi)
                r = at(mid)
                if r and sum(r["miss"].values()) == 0:
                    hi = mid
                else:
                    lo = mid
    if not results:
        return (math.inf, math.inf, {"x": x, "error": "no Cc gives the unity-gain frequency and slew"})
    met = [r for r in results if r[0] == 0]
    if met:
        best = min(met, key=lambda r: r[1])
        return (best[1], 0.0, best[2])
    best = min(results, key=lambda r: (r[0], r[1]))
    return (math.inf, best[0], best[2])


def rank(result):
    cost, short, _ = result
    return (0, cost) if short == 0 else (1, short)


def search(ctx):
    """Coordinate descent over the [search] lists from three starts; every candidate kept."""
    lists = [ctx.spec["search"][d] for d in DIMS]
    seen = {}

    def ev(idx):
        if idx not in seen:
            seen[idx] = candidate(ctx, {d: lists[i][idx[i]] for i, d in enumerate(DIMS)})
        return seen[idx]

    starts = []
    for frac in (0.5, 0.25, 0.75):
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


# ---------------------------------------------------------------- quantised design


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
    shorter Rz is drawn at that length (its zero then sits a little lower, which the
    predictions from the drawn sizes carry)."""
    return max(on_grid(l_um), generator_limits("sky130_fd_pr__res_xhigh_po_0p35")["lmin"])


def devices_for(spec, x, s_amp, cc_tt, tab, typ):
    """Drawn devices for a candidate at I7 = s_amp and Cc = cc_tt (tt)."""
    k, r7 = int(x["i8_over_i7"]), int(x["i7_over_i6"])
    dens1 = tab.density_at_gm_id(spec["pair"], x["l_pair"], x["gm_id_pair"])
    dens5 = tab.density_at_gm_id(spec["load"], x["l_load"], x["gm_id_out"])
    dens7 = tab.density_at_gm_id(spec["mirror"], x["l_mirror"], x["gm_id_mirror"])
    i1, i6 = s_amp / 2, s_amp / r7
    nf1 = quantise(i1 / dens1 * x["l_pair"], spec["finger_pair"], int(spec["pair_fingers_multiple"]))
    # The layout draws M3 and M4 in one mirror-symmetric row, so their finger count is even;
    # M6, M7 and M8 share a row that holds at most one odd piece count (layout/place.py), so
    # M6's count is even when I7/I6 is odd.
    nf4 = quantise(i1 / dens5 * x["l_load"], spec["finger_load"], 2)
    nf6 = quantise(i6 / dens7 * x["l_mirror"], spec["finger_mirror"], 2 if r7 % 2 else 1)
    dev = {
        "M1": mos(spec["pair"], spec["finger_pair"], x["l_pair"], nf1),
        "M2": mos(spec["pair"], spec["finger_pair"], x["l_pair"], nf1),
        "M3": mos(spec["load"], spec["finger_load"], x["l_load"], nf4),
        "M4": mos(spec["load"], spec["finger_load"], x["l_load"], nf4),
        "M5": mos(spec["load"], spec["finger_load"], x["l_load"], nf4 * 2 * k),
        "M6": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], nf6),
        "M7": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], nf6 * r7),
        "M8": mos(spec["mirror"], spec["finger_mirror"], x["l_mirror"], nf6 * r7 * k),
    }
    for name, (model, w, l_um) in spec["switches"].items():
        dev[name] = mos(model, w, l_um, 1)
    side = on_grid(tab.mim_side(cc_tt))
    dev["Cc"] = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "m": 1}
    # RB from I6 at tt with VGS6 at M6's drawn density; Rz from gm5 at tt (the zero on P2).
    vgs6 = tab.at_density(spec["mirror"], x["l_mirror"], i6 / wl(dev["M6"]))["vgs"]
    dev["RB"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM,
                 "l_um": res_l(tab.res_length((typ["vdd"] - vgs6) / i6)), "m": 1}
    i8 = i6 * wl(dev["M8"]) / wl(dev["M6"])
    gm5 = twostage.point(tab, spec["load"], x["l_load"], dev["M5"]["w_um"], i8)["gm"]
    cc_drawn = tab.mim(side, side)
    dev["Rz"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM,
                 "l_um": res_l(tab.res_length(spec["rz_cancels_p2"] * (1 + typ["params"]["cload"] / cc_drawn) / gm5)),
                 "m": 1}
    order = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", *spec["switches"], "Cc", "Rz", "RB"]
    return {name: dev[name] for name in order}


def design(spec, ctx, tables_root):
    """The search, then the quantised sizings of its cheapest candidates: each is drawn in
    fingers and predicted from its own drawn sizes, with the current raised in 3% steps
    until those predictions meet every row; the cheapest that does wins. Returns (sizing
    body, predictions, the search's record); raises DesignError with the least-missing
    record when none meets every row."""
    ordered, count = search(ctx)
    summary = {"candidates": count, "lists": {d: ctx.spec["search"][d] for d in DIMS},
               "cc_grid": f"{CC_GRID} points from {CC_MIN_F * 1e12:g} pF to {ctx.cc_max * 1e12:.3g} pF "
                          f"(a 30 um MIM at tt), then {CC_BISECT} bisections",
               "quantised": 0}
    met = [rec for _, (cost, short, rec) in ordered if short == 0 and "pred" in rec][:QUANTISED]
    drawn = []
    for rec in met:
        summary["quantised"] += 1
        got = quantised(spec, ctx, tables_root, rec)
        if got:
            drawn.append(got)
    best = cheapest(drawn)
    if best is None:
        _, (cost, short, rec) = ordered[0]
        if met:
            # every unit candidate met the rows but none survived quantisation: show the
            # cheapest one's quantised misses
            body, pred = quantised(spec, ctx, tables_root, met[0], keep=True)
            rec = {**met[0], "pred": pred, "x": met[0]["x"]}
        raise DesignError(rec, summary)
    return best[0], best[1], summary


def cheapest(drawn):
    """The (body, predictions, worst idd) of least worst-corner idd; None for none."""
    return min(drawn, key=lambda d: d[2]) if drawn else None


def quantised(spec, ctx, tables_root, rec, keep=False):
    """(body, predictions, worst idd) of a candidate drawn in fingers, the current raised in
    3% steps until its own predictions meet every row; None if BUMPS steps do not (keep=True
    returns the last body and predictions instead)."""
    x, s_amp, cc = rec["x"], rec["s_amp"], rec["cc"]
    tab = ctx.tabs["tt"]
    for _ in range(BUMPS):
        devices = devices_for(spec, x, s_amp, cc, tab, ctx.typ)
        try:
            check_drawable(devices)
        except DrawError:
            return None                   # the kit's generators can't draw it: the next candidate
        body = {"devices": devices, "design": design_record(spec, x, s_amp, cc)}
        try:
            pred = {c["name"]: predict(body, c, tables_root) for c in ctx.corners}
        except (TableLookupError, ValueError):
            return None
        miss = shortfalls(ctx, pred)
        if sum(miss.values()) == 0:
            return body, pred, max(p["idd_ua"] for p in pred.values())
        if any(v > 0 for k, v in miss.items() if k not in SCALE_MOVES):
            break
        s_amp *= BUMP
    return (body, pred) if keep else None


def design_record(spec, x, s_amp, cc):
    return {"c_wire_n1_ff": round(spec["c_wire_n1"] * 1e15, 6), "c_wire_out_ff": round(spec["c_wire_out"] * 1e15, 6),
            "c_wire_d1_ff": round(spec["c_wire_d1"] * 1e15, 6),
            "i7_tt_ua": round(s_amp * 1e6, 4), "cc_target_pf": round(cc * 1e12, 5),
            **{d: x[d] for d in DIMS}}


def study(body, spec_path, corners, tables_root):
    """Both CMIR bounds at the study corners of the spec file ([[study]]: the crossings of
    supply and temperature the specification does not name, architecture 2.4), with their
    distance to vlo and vhi: printed, judged against nothing."""
    typ = next(c for c in corners if c["name"] == "tt")
    entries = load_study(spec_path)
    out = {}
    for c in entries:
        p = predict(body, {**c, "params": typ["params"]}, tables_root)
        out[c["name"]] = {"vdd_v": c["vdd"], "temp_c": c["temp"], "cmir_low_v": round(p["cmir_low_v"], 4),
                          "cmir_high_v": round(p["cmir_high_v"], 4),
                          "vlo_above_low_v": round(typ["params"]["vlo"] - p["cmir_low_v"], 4),
                          "vhi_below_high_v": round(p["cmir_high_v"] - typ["params"]["vhi"], 4)}
    return out
