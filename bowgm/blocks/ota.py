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
import sys

from bowgm import equations as eq
from bowgm import search, twostage
from bowgm.search import DesignError, Context, dev_point, geometry, drawn_points  # noqa: F401 (the block's API)
from bowgm.kit import kit_mismatch
from bowgm.tables import RES_W_UM, TableLookupError, Tables

CELL = "ota"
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
# The search's allowance for quantisation on top of the margins: drawn in fingers, a
# candidate's gain moved by up to 1.2 dB and its phase margin by up to 2.9 deg (the cheapest
# candidate of a first run on the OTA's specification).
ALLOW = {"loop.gain_db": 1.5, "loop.pm_deg": 3.0}
SCALE_MOVES = ("loop.ugf_mhz", "step.slew_vus")   # rows that more current mends


# ---------------------------------------------------------------- predictions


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
    currents, pts = drawn_points(tab, dev, corner["vdd"])
    cc = tab.mim(dev["Cc"]["w_um"], dev["Cc"]["l_um"])
    rz = tab.resistor(dev["Rz"]["l_um"])
    wires = tuple(design[k] * 1e-15 * wiring for k in ("c_wire_n1_ff", "c_wire_out_ff", "c_wire_d1_ff"))
    avt = kit_mismatch(search.KIT, (dev["M1"]["model"], dev["M3"]["model"]))
    out = figures(tab, pts, geometry(dev, "M1"), cc, rz, corner["params"]["cload"], wires, corner["vdd"],
                  corner["temp"], currents, m4_dev=geometry(dev, "M4"), avt=avt)
    out.update({"cc_pf": cc * 1e12, "rz_kohm": rz / 1e3, "rb_kohm": tab.resistor(dev["RB"]["l_um"]) / 1e3})
    return out


# ---------------------------------------------------------------- the search (bowgm.search)


def at_scale(ctx, u, s_amp, cc_tt):
    """Every corner's figures at I7 = s_amp (tt) and Cc = cc_tt (tt)."""
    cload = ctx.typ["params"]["cload"]
    gm5_tt = u["tt"]["pts"]["M5"]["gm"] * s_amp
    rz_tt = ctx.spec["rz_cancels_p2"] * (1 + cload / cc_tt) / gm5_tt
    wires = (ctx.spec["c_wire_n1"], ctx.spec["c_wire_out"], ctx.spec["c_wire_d1"])
    out = {}
    for c in ctx.corners:
        name = c["name"]
        pts, cur, m1, m4 = search.scaled_corner(u, name, s_amp)
        out[name] = figures(ctx.tabs[name], pts, m1, cc_tt * u[name]["cc_ratio"], rz_tt * ctx.ratio(name, "res"),
                            c["params"]["cload"], wires, c["vdd"], c["temp"], cur, m4_dev=m4, avt=ctx.avt)
    return out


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
            pred = at_scale(ctx, u, s_amp, cc_tt)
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
    return search.raise_for_area(ctx, lambda s, cc: at_scale(ctx, u, s, cc), s_amp, cc_tt)


def candidate(ctx, x):
    """(cost, shortfall sum, record) of one candidate: the worst corner's idd in uA when every
    row is met (shortfall 0), else the least shortfall found, for the descent's ranking."""
    ctx.evaluated += 1
    cc_max = ctx.tabs["tt"].mim(30.0, 30.0)
    try:
        u = search.unit(ctx, x)
    except (TableLookupError, ValueError) as err:
        return (math.inf, math.inf, {"x": x, "error": str(err)})
    grid = [CC_MIN_F * (cc_max / CC_MIN_F) ** (i / (CC_GRID - 1)) for i in range(CC_GRID)]
    results = []

    def at(cc):
        try:
            s_amp = scale_for(ctx, u, cc)
            if s_amp is None:
                return None
            pred = at_scale(ctx, u, s_amp, cc)
        except (TableLookupError, ValueError):
            return None
        miss = search.shortfalls(ctx, pred, allow=ALLOW)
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


# ---------------------------------------------------------------- quantised design


def devices_for(spec, x, rec, tab, typ):
    """Drawn devices for a candidate at I7 = rec["s_amp"] and Cc = rec["cc"] (tt): the two
    stages and the bias (bowgm.search), Cc, and Rz from gm5 at tt (the zero on P2)."""
    dev = search.two_stage_devices(spec, x, rec["s_amp"], tab, typ)
    side = search.on_grid(tab.mim_side(rec["cc"]))
    dev["Cc"] = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "m": 1}
    i8 = rec["s_amp"] / x["i7_over_i6"] * search.wl(dev["M8"]) / search.wl(dev["M6"])
    gm5 = twostage.point(tab, spec["load"], x["l_load"], dev["M5"]["w_um"], i8)["gm"]
    rz = spec["rz_cancels_p2"] * (1 + typ["params"]["cload"] / tab.mim(side, side)) / gm5
    dev["Rz"] = {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM, "l_um": search.res_l(tab.res_length(rz)),
                 "m": 1}
    order = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", *spec["switches"], "Cc", "Rz", "RB"]
    return {name: dev[name] for name in order}


def design(spec, ctx, tables_root):
    """bowgm.search.design with the OTA's Cc grid in the record."""
    cc_max = ctx.tabs["tt"].mim(30.0, 30.0)
    return search.design(sys.modules[__name__], spec, ctx, tables_root,
                         {"cc_grid": f"{CC_GRID} points from {CC_MIN_F * 1e12:g} pF to {cc_max * 1e12:.3g} pF "
                                     f"(a 30 um MIM at tt), then {CC_BISECT} bisections"})


def design_record(spec, x, rec):
    return {"c_wire_n1_ff": round(spec["c_wire_n1"] * 1e15, 6), "c_wire_out_ff": round(spec["c_wire_out"] * 1e15, 6),
            "c_wire_d1_ff": round(spec["c_wire_d1"] * 1e15, 6),
            "i7_tt_ua": round(rec["s_amp"] * 1e6, 4), "cc_target_pf": round(rec["cc"] * 1e12, 5),
            **{d: x[d] for d in DIMS}}




def study(body, spec_path, corners, tables_root):
    return search.study(sys.modules[__name__], body, spec_path, corners, tables_root)
