"""The comparator's benches against second computations at tt, on the schematic (architecture 7
and 12.2; design reviews NR-2 and NR-3).

Each bench runs once through `signoff sim signoff/comparator.toml BENCH --schematic --corner tt`,
one at a time (build/comparator/comparator.spice must exist: `make netlist`).
- supply: idd_ua positive and within 3% of the three legs of the bias mirror, I6 + I7 + I8,
  read from the operating point (op bench: the same inputs, each leg the drain current of M6,
  M7 and M8); with out high, M5 carries I8 and M3, M4 carry I7 between them, so nothing
  else draws from vdd but the leakage of the enable logic.
- delay (NR-2): the sizer's prediction (bowgm.blocks.comparator.predict on the committed
  sizing, without wiring, as the schematic) against the ramp bench, within 30% at vlo and at
  vhi; and a hand figure written out here from the prediction's own numbers: the first stage
  (n1 falls from its start Y0 above the balance, driven by the pair's gm1 times the ramp
  into R1 // C1: y = A1 slope [(t - tau) + tau exp(-(t - t0)/tau)], t0 = -Y0/(A1 slope),
  tau = R1 (C1 + Cgd5), R1 = A1/gm1; Y0 from the printed dead zone sqrt(2 C1 Y0/(gm1 slope)))
  plus the second stage's sqrt((C2 + Cgd5) vdd/(gm5 A1 slope)) (One- and Two-Transistor
  Amplifiers: differential stage and common source; Operational Amplifier, section III: R1,
  C1 and C2). The prediction's first_stage_ns plus that second stage is its delay at vlo;
  the hand figure at the middle of the span lies between its delays at vlo and vhi (the tail
  current moves with the common mode); and the hand figure with C1 doubled misses the ramp
  bench by more than 30% at both ends, so the 30% comparison sees a factor of 2 in C1.
- gain (NR-3): the open-loop gain of the ac proof bench (its DC point held by the large-L
  feedback) within 2 dB of the dc bench's steepest slope of the static characteristic, and
  that slope positive from inp (the non-inverting input).
"""
import math
import tomllib
from pathlib import Path

import pytest

from bowgm.blocks import comparator
from bowgm.compare import within_db, within_rel
from bowgm.sim import sim
from bowgm.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/comparator.toml"
BENCHES = {
    "supply": ["idd_ua"],
    "op": ["i6_ua", "i7_ua", "i8_ua", "idd_ua"],
    "ramp": ["delay_ns"],
    "ac": ["gain_db"],
    "dc": ["gain_dc_db", "slope_inp_vv"],
}


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())
    return next(c for c in limits["corner"] if c["name"] == name)


@pytest.fixture(scope="module")
def tt():
    if not (ROOT / "build" / "comparator" / "comparator.spice").is_file():
        pytest.fail("build/comparator/comparator.spice is missing: run `make netlist` first")
    return {b: sim(b, "tt", names, config=CONFIG, root=ROOT, every=(b == "ramp")) for b, names in BENCHES.items()}


@pytest.fixture(scope="module")
def predicted():
    sizing = load_sizing(ROOT / "designs" / "comparator" / "comparator.sizing.json")
    return comparator.predict(sizing, corner("tt"), ROOT / "tables", wiring=False)


def test_idd_against_branch_sum(tt):
    idd = tt["supply"]["idd_ua"]
    assert idd > 0, f"idd_ua = {idd} is not positive"
    op = tt["op"]
    legs = [op["i6_ua"], op["i7_ua"], op["i8_ua"]]
    assert all(leg > 0 for leg in legs), f"a leg of the mirror is not positive: I6, I7, I8 = {legs} uA"
    ok, text = within_rel(idd, sum(legs), 0.03, "idd_ua against I6 + I7 + I8")
    assert ok, text


def first_stage_s(p, slope, c1_scale=1.0):
    """The hand first stage: the time after the crossing at which y, n1's fall below its
    balance, reaches 0 (bisection on [0, tau]: y < 0 at 0 and > 0 at tau)."""
    gm1, a1, c_n1 = p["gm1_us"] * 1e-6, p["a1"], p["c1_ff"] * 1e-15
    cgd5 = p["cc_ff"] * 1e-15
    y0 = (p["dead_zone_ns"] * 1e-9) ** 2 * gm1 * slope / (2 * (c_n1 + cgd5))
    tau = (c1_scale * c_n1 + cgd5) * a1 / gm1
    t0 = -y0 / (a1 * slope)
    lo, hi = 0.0, tau
    for _ in range(100):
        mid = (lo + hi) / 2
        if (mid - tau) + tau * math.exp(-(mid - t0) / tau) >= 0:
            hi = mid
        else:
            lo = mid
    return hi


def second_stage_s(p, slope, vdd):
    return math.sqrt((p["c2_ff"] + p["cc_ff"]) * 1e-15 * vdd / (p["gm5_us"] * 1e-6 * p["a1"] * slope))


def test_hand_delay_is_the_prediction(predicted):
    c = corner("tt")
    slope, vdd, p = c["params"]["slope"], c["vdd"], predicted
    t2_ns = second_stage_s(p, slope, vdd) * 1e9
    assert p["first_stage_ns"] + t2_ns == pytest.approx(p["delay_vlo_ns"], rel=1e-6)
    hand_ns = first_stage_s(p, slope) * 1e9 + t2_ns
    assert p["delay_vhi_ns"] < hand_ns < p["delay_vlo_ns"], \
        f"hand {hand_ns:.4g} ns not between the predictions at vhi {p['delay_vhi_ns']:.4g} and vlo {p['delay_vlo_ns']:.4g}"


def test_delay_against_ramp_bench_and_a_factor_2_in_c1_shows(tt, predicted):
    c = corner("tt")
    slope, vdd, p = c["params"]["slope"], c["vdd"], predicted
    sim_vlo, sim_vhi = tt["ramp"]["delay_ns"]
    for end, simulated in (("vlo", sim_vlo), ("vhi", sim_vhi)):
        ok, text = within_rel(p[f"delay_{end}_ns"], simulated, 0.30, f"predicted delay_{end}_ns against the ramp bench")
        assert ok, text
    t2_ns = second_stage_s(p, slope, vdd) * 1e9
    hand_ns = first_stage_s(p, slope) * 1e9 + t2_ns
    doubled_ns = first_stage_s(p, slope, c1_scale=2.0) * 1e9 + t2_ns
    for simulated in (sim_vlo, sim_vhi):
        ok, text = within_rel(hand_ns, simulated, 0.30, "hand delay against the ramp bench")
        assert ok, text
        ok, text = within_rel(doubled_ns, simulated, 0.30, "hand delay with C1 doubled against the ramp bench")
        assert not ok, f"a factor of 2 in C1 does not show: {text}"


def test_open_loop_gain_against_static_slope(tt):
    assert tt["dc"]["slope_inp_vv"] > 0, "out does not rise with inp"
    ok, text = within_db(tt["ac"]["gain_db"], tt["dc"]["gain_dc_db"], 2.0, "ac gain_db against dc gain_dc_db")
    assert ok, text
