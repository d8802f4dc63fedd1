"""adc8 (architecture 12.4): no devices of its own. Its predictions per corner come from the
integrator's and the comparator's committed sizings (their own predict at that corner) and
the sequencer's wake-up (rtl/adc8_seq.v): the LSB is the ramp's slope over fclk; the code of
vhi counts the ramp's time from its start (less its lag) to vhi plus the comparator's delay
in clock periods; the conversion of vhi takes the wake-up and those periods; its energy is
vdd times both blocks' supply currents over that time (the enable-high time ends one period
after the deciding edge).
"""
import json
import sys
from pathlib import Path

from bowgm.designs import ROOT
from bowgm.blocks import comparator, integrator
from bowgm.search import DesignError  # noqa: F401 (the block's API)

CELL = "adc8"
PORTS = ["vdd", "vss", "vstart", "vin", "rst", "en", "cmp"]
SCHEMA = {
    "margins": {"span_covered": "%", "lsb": "%", "conversion_time": "%", "energy": "%"},
    "choices": {"integrator_sizing": "path", "comparator_sizing": "path", "wake_periods": "x"},
    "search": {},
}
WHOLE = ("wake_periods",)
PARAMS = ("fclk", "vstart", "vlo", "vhi")
FORMULAS = integrator.FORMULAS + comparator.FORMULAS
HINTS = {}
ROWS = {
    "linearity.code_vhi": (("code_vhi",), "span_covered", "a steeper ramp (the integrator's R C)"),
    "linearity.lsb_mv": (("lsb_mv",), "lsb", "a slower ramp"),
    "convert.time_us": (("time_us",), "conversion_time", "a shorter wake-up or a steeper ramp"),
    "convert.energy_nj": (("energy_nj",), "energy", "less supply current or a shorter conversion"),
}
ALLOW = {}
DIMS = ()


class Context:
    def __init__(self, spec, corners, tables_root, needs, cm_low_max):
        self.spec, self.corners, self.needs = spec, corners, needs


def _sizing(path):
    try:
        return json.loads((ROOT / path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DesignError({"error": f"{path}: cannot read ({err})"}, {"candidates": 0}) from None


def predict(sizing, corner, tables_root, wiring=True):
    d, p = sizing["design"], corner["params"]
    ci = integrator.predict(_sizing(d["integrator_sizing"]), {**corner, "params": {**p, "cload": 100e-15}},
                            tables_root, wiring)
    cmp_corner = {**corner, "params": {**p, "cload": 20e-15, "slope": ci["slope_vus"] * 1e6, "vod": 0.01}}
    cc = comparator.predict(_sizing(d["comparator_sizing"]), cmp_corner, tables_root, wiring)
    period = 1 / p["fclk"]
    slope = ci["slope_vus"] * 1e6
    t_vhi = (p["vhi"] - p["vstart"]) / slope + ci["start_mv"] * 1e-3 / slope + cc["delay_vhi_ns"] * 1e-9
    code_vhi = t_vhi / period
    time_s = (d["wake_periods"] + code_vhi + 1) * period
    idd = (ci["idd_ua"] + cc["idd_ua"]) * 1e-6
    return {"lsb_mv": slope * period * 1e3, "code_vhi": code_vhi, "time_us": time_s * 1e6,
            "energy_nj": corner["vdd"] * idd * (time_s + period) * 1e9, "idd_ua": idd * 1e6,
            "slope_vus": ci["slope_vus"], "delay_vhi_ns": cc["delay_vhi_ns"]}


def design(spec, ctx, tables_root):
    body = {"devices": {}, "design": {"integrator_sizing": spec["integrator_sizing"],
                                      "comparator_sizing": spec["comparator_sizing"],
                                      "wake_periods": int(spec["wake_periods"])}}
    pred = {c["name"]: predict(body, c, tables_root) for c in ctx.corners}
    return body, pred, {"candidates": 1}


def design_record(spec, x, rec):
    return {}


def study(body, spec_path, corners, tables_root):
    return {}




def linearity_module(path=ROOT / "benches" / "adc8" / "linearity.py"):
    """The linearity bench's post script as a module (its linearity, endpoint and
    LinearityError), so that the datasheet and make adc8-histogram compute the transfer, INL
    and DNL as signoff's run of it does. A missing script fails (ValueError)."""
    import importlib.util
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("adc8_linearity", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
