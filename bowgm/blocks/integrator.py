"""The integrator (architecture 12.3): the signed-off OTA as a subcell (inp = vstart, inn =
x, out = out), R = res_xhigh_po_0p35 from x to vss as straight segments in series, C =
cap_mim_m3_1 from out to x, a reset switch across C driven by rst.

design(spec, ctx): C is the largest single MIM the kit's generator draws (its side a choice
of the spec; kT/C is printed against the converter's LSB); R puts the ramp's slope
vstart/(R C) (integrator_slope) at the geometric middle of the window that the corners'
spread of R and C leaves inside the converter's: at most the LSB limit times fclk (adc8's
lsb row) and the integrator's own upper row, at least what takes vstart past vhi with the
start error's limit in adc8's span_covered codes less the comparator's worst predicted delay
(design review NR-1), and the integrator's own lower row. predict(sizing, corner): the
slope from the corner's R and C (tables/passives.csv), the start error as the ramp's lag
behind a single-pole loop (ramp_lag, at the OTA's predicted unity-gain frequency with C
as its load), and the supply current, the OTA's and vstart/R.
"""
import json
import math
import sys

from bowgm import equations as eq
from bowgm.blocks import ota
from bowgm.designs import ROOT
from bowgm.search import DesignError, mos, on_grid  # noqa: F401 (the block's API)
from bowgm.spice import load_limits
from bowgm.tables import RES_W_UM, Tables

CELL = "integrator"
PORTS = ["vdd", "vss", "vstart", "rst", "out", "en"]
SWITCHES = ("MRS",)
SCHEMA = {
    "margins": {"ramp_slope": "%", "start_error": "%", "supply_current": "%"},
    "choices": {"c_side": "um", "segments": "x", "window_limits": "path", "comparator_sizing": "path",
                "ota_sizing": "path"},
    "search": {},
}
WHOLE = ("segments",)
PARAMS = ("cload", "vstart", "vlo", "vhi", "fclk")
FORMULAS = ("integrator_slope", "ramp_lag") + ota.FORMULAS
HINTS = {}
ROWS = {
    "ramp.slope_vus": (("slope_vus",), "ramp_slope", "R and C: the slope window is the converter's"),
    "ramp.start_mv": (("start_mv",), "start_error", "a faster OTA (its UGF) or a slower ramp"),
    "supply.idd_ua": (("idd_ua",), "supply_current", "the OTA's current, or a larger R"),
}
ALLOW = {}


class Context:
    """What the sizer reads once: the corners, their tables and the targets."""

    def __init__(self, spec, corners, tables_root, needs, cm_low_max):
        self.spec, self.corners, self.needs = spec, corners, needs
        self.tabs = {c["name"]: Tables(tables_root, c["name"]) for c in corners}
        self.typ = next(c for c in corners if c["name"] == "tt")


def _json(path):
    try:
        return json.loads((ROOT / path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DesignError({"error": f"{path}: cannot read ({err})"}, {"candidates": 0}) from None


def predict(sizing, corner, tables_root, wiring=True):
    """The predicted figures of a sizing at one corner (wiring plays no part: R and C are
    drawn devices, the OTA's own wiring is in its prediction)."""
    for f in FORMULAS:
        eq.check(f)
    tab = Tables(tables_root, corner["name"])
    dev, design = sizing["devices"], sizing["design"]
    p = corner["params"]
    r = sum(tab.resistor(d["l_um"]) for n, d in dev.items() if n.startswith("R"))
    c = tab.mim(dev["CI"]["w_um"], dev["CI"]["l_um"])
    slope = eq.integrator_slope(p["vstart"], r, c)
    ota_sizing = _json(design["ota_sizing"])
    # the OTA drives C into the virtual ground at x, and the load on out
    ota_pred = ota.predict(ota_sizing, {**corner, "params": {**p, "cload": c + p["cload"]}}, tables_root, wiring)
    lag = eq.ramp_lag(slope, ota_pred["ugf_mhz"] * 1e6)
    code_vhi = ((p["vhi"] - p["vstart"] + lag) / slope + design["comparator_delay_ns"] * 1e-9) * p["fclk"]
    return {"slope_vus": slope / 1e6, "r_mohm": r / 1e6, "c_pf": c * 1e12, "start_mv": lag * 1e3,
            "offset_mv": -lag * 1e3, "idd_ua": ota_pred["idd_ua"] + p["vstart"] / r * 1e6,
            "ota_ugf_mhz": ota_pred["ugf_mhz"], "lsb_mv": slope / p["fclk"] * 1e3, "adc8_code_vhi": code_vhi,
            "ktc_uv": math.sqrt(eq.core.K_B * (corner["temp"] + 273.15) / c) * 1e6}


def window(spec, ctx, delay_ns):
    """The slope window (V/s): (least, largest), the converter's and the integrator's own."""
    adc = {r["name"]: r for r in load_limits(ROOT / spec["window_limits"])["spec"]}
    p = ctx.typ["params"]
    lo = hi = None
    for n in ctx.needs.values():
        if n["row"] == "ramp_slope":
            if n["kind"] == "min":
                lo = n["need"] * 1e6
            else:
                hi = n["need"] * 1e6
    e_start = ctx.needs.get("ramp.start_mv", {}).get("limit", 5.0) * 1e-3
    codes = adc["span_covered"]["max"]
    lo_adc = (p["vhi"] - p["vstart"] + e_start) / (codes / p["fclk"] - delay_ns * 1e-9)
    hi_adc = adc["lsb"]["max"] * 1e-3 * p["fclk"]
    return max(lo or 0.0, lo_adc), min(hi or math.inf, hi_adc)


def design(spec, ctx, tables_root):
    tt = ctx.tabs["tt"]
    side = on_grid(spec["c_side"])
    cmp_pred = _json(spec["comparator_sizing"])["predicted"]
    delay_ns = max(max(p["delay_vlo_ns"], p["delay_vhi_ns"]) for p in cmp_pred.values())
    lo, hi = window(spec, ctx, delay_ns)
    # each corner's slope over tt's for the same drawn R and C: 1/(R C) of the passives
    ratio = {c["name"]: (tt.passive["rsh_ohm_sq"] * tt.mim(side, side))
             / (ctx.tabs[c["name"]].passive["rsh_ohm_sq"] * ctx.tabs[c["name"]].mim(side, side))
             for c in ctx.corners}
    lo_tt, hi_tt = lo / min(ratio.values()), hi / max(ratio.values())
    summary = {"candidates": 1, "window_vus": [round(lo / 1e6, 5), round(hi / 1e6, 5)],
               "window_tt_vus": [round(lo_tt / 1e6, 5), round(hi_tt / 1e6, 5)],
               "corner_spread": {k: round(v, 4) for k, v in ratio.items()}, "comparator_delay_ns": round(delay_ns, 3)}
    s_tt = math.sqrt(lo_tt * hi_tt)
    c_tt = tt.mim(side, side)
    r_tt = ctx.typ["params"]["vstart"] / (s_tt * c_tt)
    n = int(spec["segments"])
    seg = on_grid(tt.res_length(r_tt / n))
    dev = {f"R{i}": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": RES_W_UM, "l_um": seg, "m": 1}
           for i in range(1, n + 1)}
    dev["CI"] = {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "m": 1}
    for name, (model, w, l_um) in spec["switches"].items():
        dev[name] = mos(model, w, l_um, 1)
    body = {"devices": dev,
            "design": {"slope_tt_vus": round(s_tt / 1e6, 6), "comparator_delay_ns": round(delay_ns, 4),
                       "ota_sizing": spec["ota_sizing"]}}
    if not lo_tt < hi_tt:
        rec = {"x": {}, "pred": {c["name"]: predict(body, c, tables_root) for c in ctx.corners}}
        raise DesignError(rec, summary)
    pred = {c["name"]: predict(body, c, tables_root) for c in ctx.corners}
    return body, pred, summary


def design_record(spec, x, rec):
    return {}


def study(body, spec_path, corners, tables_root):
    return {}


sys.modules[__name__].DIMS = ()
