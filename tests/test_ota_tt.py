"""The OTA's benches against second computations at tt, on the schematic (architecture 7).

Each bench runs once through `signoff sim ... --schematic --corner tt` (build/ota/ota.spice
must exist: `make netlist`).
- input polarity (design review DR-1): open-loop slope from inp positive, from inn negative;
- loop gain_db (probe) within 2 dB of gain_dc_db (steepest slope of the static characteristic);
- loop ugf_mhz within 30% of gm1/(2 pi Cc) from the operating point (Operational Amplifier,
  section III: unity-gain frequency gm1/Cc);
- supply idd_ua positive and within 10% of the sum of the three mirror legs I6 + I7 + I8;
- step: the rising edge's slew within 30% of I7/Cc, the falling edge's within 30% of the
  lesser of I7/Cc and I8/(CL + Cc) (Operational Amplifier, section IV);
- enable: settle_us of the same order (within a factor 3) as the slew time from 0 V plus
  ln(100)/(2 pi UGF), and about zero (under 0.05 us) with en held high.
"""
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bowgm.compare import within_db, within_rel
from bowgm.sim import sim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "loop": ["gain_db", "ugf_mhz", "pm_deg"],
    "dc": ["gain_dc_db", "slope_inp_vv", "slope_inn_vv"],
    "op": ["gm1_us", "cc_pf", "i6_ua", "i7_ua", "i8_ua"],
    "supply": ["idd_ua", "ipd_na"],
    "step": ["slew_rise_vus", "slew_fall_vus"],
    "enable": ["settle_us", "settle_held_us"],
}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    return next(c for c in limits["corner"] if c["name"] == name)


@pytest.fixture(scope="module")
def tt():
    if not (ROOT / "build" / "ota" / "ota.spice").is_file():
        pytest.fail("build/ota/ota.spice is missing: run `make netlist` first")
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        runs = {b: pool.submit(sim, b, "tt", names, root=ROOT) for b, names in BENCHES.items()}
        return {b: r.result() for b, r in runs.items()}


def test_input_polarity(tt):
    assert tt["dc"]["slope_inp_vv"] > 0, "inp is not the non-inverting input"
    assert tt["dc"]["slope_inn_vv"] < 0, "inn is not the inverting input"


def test_loop_gain_against_static_slope(tt):
    ok, text = within_db(tt["loop"]["gain_db"], tt["dc"]["gain_dc_db"], 2.0, "gain_db against gain_dc_db")
    assert ok, text


def test_ugf_against_gm1_over_cc(tt):
    op = tt["op"]
    hand_mhz = op["gm1_us"] * 1e-6 / (2 * math.pi * op["cc_pf"] * 1e-12) / 1e6
    ok, text = within_rel(tt["loop"]["ugf_mhz"], hand_mhz, 0.30, "ugf_mhz against gm1/(2 pi Cc)")
    assert ok, text


def test_idd_against_branch_sum(tt):
    idd = tt["supply"]["idd_ua"]
    assert idd > 0, f"idd_ua = {idd} is not positive"
    op = tt["op"]
    legs = op["i6_ua"] + op["i7_ua"] + op["i8_ua"]
    ok, text = within_rel(idd, legs, 0.10, "idd_ua against I6 + I7 + I8")
    assert ok, text


def test_slew_against_currents_over_capacitances(tt):
    op, cl_pf = tt["op"], corner("tt")["params"]["cload"] * 1e12
    first = op["i7_ua"] / op["cc_pf"]
    second = op["i8_ua"] / (cl_pf + op["cc_pf"])
    ok, text = within_rel(tt["step"]["slew_rise_vus"], first, 0.30, "rising slew_vus against I7/Cc")
    assert ok, text
    ok, text = within_rel(tt["step"]["slew_fall_vus"], min(first, second), 0.30,
                          "falling slew_vus against min(I7/Cc, I8/(CL + Cc))")
    assert ok, text


def test_settle_same_order_as_slewing_plus_settling(tt):
    params = corner("tt")["params"]
    slewing_us = params["vcm"] / tt["step"]["slew_rise_vus"]
    settling_us = math.log(100) / (2 * math.pi * tt["loop"]["ugf_mhz"])
    hand = slewing_us + settling_us
    ratio = tt["enable"]["settle_us"] / hand
    assert 1 / 3 <= ratio <= 3, f"settle_us {tt['enable']['settle_us']:.3g} against hand {hand:.3g} us"
    assert tt["enable"]["settle_held_us"] < 0.05
