"""The OTA's benches against second computations at tt, on the schematic (architecture 7).

Each bench runs once through `signoff sim ... --schematic --corner tt` (build/ota/ota.spice
must exist: `make netlist`).
- input polarity (design review DR-1): open-loop slope from inp positive, from inn negative;
- loop gain_db (probe) within 2 dB of gain_dc_db (steepest slope of the static characteristic);
- loop ugf_mhz within 30% of gm1/(2 pi Cc) from the operating point (Operational Amplifier,
  section III: unity-gain frequency gm1/Cc);
- supply idd_ua positive and within 10% of the sum of the three mirror legs I6 + I7 + I8.
"""
import math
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
}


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
