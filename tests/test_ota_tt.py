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
  ln(100)/(2 pi UGF), and about zero (under 0.05 us) with en held high;
- offset: the follower's vos_mv without mismatch against the open-loop input offset of the
  dc bench (vout - vinp = -vx_inp_mv), within 10 uV: a sign error shows;
- cmrr: adm_db within 2 dB of gain_dc_db, and cmrr_db within 3 dB of the first stage's
  2 gm1 gm3 / ((gds2 + gds4) gds7) (Operational Amplifier, section VI; M7 is the tail here);
- noise: vn_nv between the input stage's thermal term 4kT (4/3)/gm1 (1 + gm3/gm1)
  (Operational Amplifier, section VIII), a lower bound, and twice it. At 100 kHz, past the
  dominant pole, the first stage's gain is only about 2, so the second stage and Rz add noise
  that the lecture's formula leaves out: the bracket, not the formula, is the check.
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
    "dc": ["gain_dc_db", "slope_inp_vv", "slope_inn_vv", "vx_inp_mv"],
    "op": ["gm1_us", "cc_pf", "i6_ua", "i7_ua", "i8_ua", "gm3_us", "gds2_us", "gds4_us", "gds7_us"],
    "supply": ["idd_ua", "ipd_na"],
    "step": ["slew_rise_vus", "slew_fall_vus"],
    "enable": ["settle_us", "settle_held_us"],
    "cmrr": ["cmrr_db", "adm_db"],
    "noise": ["vn_nv"],
}
BOLTZMANN = 1.380649e-23


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    return next(c for c in limits["corner"] if c["name"] == name)


@pytest.fixture(scope="module")
def tt():
    if not (ROOT / "build" / "ota" / "ota.spice").is_file():
        pytest.fail("build/ota/ota.spice is missing: run `make netlist` first")
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        runs = {b: pool.submit(sim, b, "tt", names, root=ROOT) for b, names in BENCHES.items()}
        runs["offset"] = pool.submit(sim, "offset", "tt", ["vos_mv"], root=ROOT, samples=0)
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


def test_offset_against_static_characteristic(tt):
    vos_mv = tt["offset"]["vos_mv"]
    static_mv = -tt["dc"]["vx_inp_mv"]
    assert abs(vos_mv - static_mv) <= 0.010, f"vos_mv {vos_mv:.4g} against -vx_inp_mv {static_mv:.4g} mV"


def test_cmrr_against_first_stage(tt):
    op = tt["op"]
    ok, text = within_db(tt["cmrr"]["adm_db"], tt["dc"]["gain_dc_db"], 2.0, "adm_db against gain_dc_db")
    assert ok, text
    hand_db = 20 * math.log10(2 * op["gm1_us"] * op["gm3_us"] / ((op["gds2_us"] + op["gds4_us"]) * op["gds7_us"]))
    ok, text = within_db(tt["cmrr"]["cmrr_db"], hand_db, 3.0, "cmrr_db against 2 gm1 gm3/((gds2+gds4) gds7)")
    assert ok, text


def test_noise_bracketed_by_input_stage_thermal(tt):
    op, temp_k = tt["op"], corner("tt")["temp"] + 273.15
    gm1, gm3 = op["gm1_us"] * 1e-6, op["gm3_us"] * 1e-6
    thermal_nv = math.sqrt(4 * BOLTZMANN * temp_k * (4 / 3) / gm1 * (1 + gm3 / gm1)) * 1e9
    vn = tt["noise"]["vn_nv"]
    assert thermal_nv <= vn <= 2 * thermal_nv, f"vn_nv {vn:.3g} against thermal {thermal_nv:.3g} nV/rtHz"
