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
    code_vhi = adc8_code_vhi(p, slope, lag, design["comparator_delay_ns"])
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
    lo_adc, hi_adc = adc8_window(p, adc, e_start, delay_ns)
    return max(lo or 0.0, lo_adc), min(hi or math.inf, hi_adc)


def adc8_code_vhi(p, slope, e_start, delay_ns):
    """adc8's code of vin = vhi (its span_covered row): the periods of fclk that the ramp,
    starting E_START (V) below vstart, takes at SLOPE (V/s) from there to vhi, plus the
    comparator's delay (architecture 12.1: code ~ (vin - vstart)/(slope/fclk) plus a constant)."""
    return ((p["vhi"] - p["vstart"] + e_start) / slope + delay_ns * 1e-9) * p["fclk"]


def adc8_window(p, adc, e_start, delay_ns):
    """adc8's slope window (V/s) of its rows ADC ({name: row} of adc8's limits): least, the
    slope whose code of vhi (adc8_code_vhi) is span_covered's max with the start error E_START
    (V) and the comparator's delay; largest, the lsb row's max (mV) a period of fclk (design
    review NR-1)."""
    codes = adc["span_covered"]["max"]
    least = (p["vhi"] - p["vstart"] + e_start) / (codes / p["fclk"] - delay_ns * 1e-9)
    return least, adc["lsb"]["max"] * 1e-3 * p["fclk"]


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


def _one(rows, row, corner):
    got = [v for where, v, _, _ in rows.get(row, []) if where == corner]
    if len(got) != 1:
        raise ValueError(f"row {row}: {len(got)} figures at corner {corner} in the signoff run, not one")
    return got[0]


def datasheet_window(sizing, limits, rows, spec_path=ROOT / "designs/integrator/spec.toml"):
    """The datasheet's section on the slope against adc8's window (bowgm.datasheet, the
    [datasheet.window] table of designs/integrator/block.toml; design review NR-1).

    adc8's window (adc8_window) with the start error at its row's limit and the comparator's
    worst predicted delay over the corners (the comparator's committed sizing, which the spec
    file names): the same window the sizer sizes R and C into, without the sizer's margins. At
    each corner of LIMITS: the signoff run's slope and start error (ROWS, {row: [(where, value,
    unit, netlist)]}), the code of vhi that they give with that corner's predicted delay (the
    start error counted as lengthening the ramp: values.csv holds its magnitude), the LSB, and
    the room to each end of the window. A corner without one figure of ramp_slope or
    start_error, or a spec file, limits file or sizing that cannot be read, fails (ValueError)."""
    from bowgm.size import SizeError, read_spec
    try:
        spec = read_spec(spec_path, sys.modules[__name__])
    except SizeError as err:
        raise ValueError(str(err)) from None
    try:
        adc = {r["name"]: r for r in load_limits(ROOT / spec["window_limits"])["spec"]}
        adc["span_covered"]["max"], adc["lsb"]["max"]
    except (OSError, KeyError, ValueError) as err:
        raise ValueError(f"{spec['window_limits']}: no span_covered or lsb row with a max ({err!r})") from None
    cmp_pred = _json(spec["comparator_sizing"]).get("predicted", {})
    own = {r["name"]: r for r in limits["spec"]}
    try:
        e_limit, s_min, s_max = own["start_error"]["max"], own["ramp_slope"]["min"], own["ramp_slope"]["max"]
    except KeyError as err:
        raise ValueError(f"the integrator's limits: no {err} of start_error or ramp_slope") from None
    delays = {}
    for c in limits["corner"]:
        try:
            delays[c["name"]] = max(cmp_pred[c["name"]]["delay_vlo_ns"], cmp_pred[c["name"]]["delay_vhi_ns"])
        except KeyError:
            raise ValueError(f"{spec['comparator_sizing']}: no predicted delay_vlo_ns and delay_vhi_ns at "
                             f"corner {c['name']}") from None
    worst = max(delays.values())
    p = limits["corner"][0]["params"]
    least, largest = (v / 1e6 for v in adc8_window(p, adc, e_limit * 1e-3, worst))
    table = ["| corner | slope (V/us) | start_mv | comparator delay (ns, predicted) | code of vhi | LSB (mV) "
             "| room above the least slope | room below the largest | inside |",
             "|---|---|---|---|---|---|---|---|---|"]
    points = []
    for c in limits["corner"]:
        name = c["name"]
        slope, start = _one(rows, "ramp_slope", name), _one(rows, "start_error", name)
        cp = c["params"]
        code = adc8_code_vhi(cp, slope * 1e6, start * 1e-3, delays[name])
        inside = least <= slope <= largest and code <= adc["span_covered"]["max"]
        table.append(f"| {name} | {slope:.4g} | {start:.3g} | {delays[name]:.3g} | {code:.1f} | "
                     f"{slope * 1e6 / cp['fclk'] * 1e3:.3g} | {(slope / least - 1) * 100:+.1f}% | "
                     f"{(largest / slope - 1) * 100:+.1f}% | {'yes' if inside else 'no'} |")
        points.append((name, slope))
    tt_lo, tt_hi = sizing["search"]["window_tt_vus"]
    middle = sizing["design"]["slope_tt_vus"]
    tt = _one(rows, "ramp_slope", "tt") if any(c["name"] == "tt" for c in limits["corner"]) else None
    lines = [f"adc8's window (design review NR-1): the least slope keeps adc8's code of vhi at most "
             f"{adc['span_covered']['max']:g} (its span_covered row, fclk = {p['fclk'] / 1e6:g} MHz) with the "
             f"start error at its limit, {e_limit:g} mV, and the comparator's worst predicted delay, "
             f"{worst:.3g} ns (the comparator's committed sizing): (vhi - vstart + {e_limit:g} mV) / "
             f"({adc['span_covered']['max']:g} / fclk - {worst:.3g} ns) = {least:.4g} V/us; the largest is adc8's "
             f"lsb row, {adc['lsb']['max']:g} mV a period of fclk: {largest:.4g} V/us. The integrator's own "
             f"ramp_slope row is {s_min:g} to {s_max:g} V/us.", "",
             "Each corner's slope and start error are the signoff run's; the code of vhi counts the start error "
             "as lengthening the ramp and that corner's predicted comparator delay; inside: the slope within "
             "the window and the code of vhi within span_covered.", ""] + table
    if tt is not None:
        lines += ["", f"The sizer placed the slope at tt at {middle:g} V/us, the geometric middle of {tt_lo:g} to "
                  f"{tt_hi:g} V/us: the slopes at tt for which every corner's slope, scaled by the corners' spread "
                  f"of R and C (tables/passives.csv), stays inside the window less the sizer's margins "
                  f"(designs/integrator/integrator.sizing.json). The signoff run's slope at tt, {tt:.4g} V/us, is "
                  f"{(tt / middle - 1) * 100:+.1f}% from that middle, {(tt / tt_lo - 1) * 100:+.1f}% above its "
                  f"lower end and {(tt_hi / tt - 1) * 100:+.1f}% below its upper end."]
    return {"heading": "Slope against adc8's window", "lines": lines, "least": least, "largest": largest,
            "own": (s_min, s_max), "points": points}


def design_record(spec, x, rec):
    return {}


def study(body, spec_path, corners, tables_root):
    return {}


sys.modules[__name__].DIMS = ()
