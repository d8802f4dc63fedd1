"""The comparator's benches (benches/comparator/*.sp) on behavioural stand-ins (tests/cases/cmp-*.sp).

Each deck runs in plain ngspice as signoff composes it: a header of a corner's parameters from
the locked specification, the stand-in, then the deck's body; no kit models. Hand figures: an
RC output crosses vdd/2 at R cload ln 2 after the decision and 0.9 vdd at R cload ln 10 after
it; an offset vos moves the decision under the ramp by vos/slope. Printed figures are judged
against the rows of signoff/comparator.limits.toml, with a case just past each limit.
"""
import math
import tomllib
from pathlib import Path

import pytest

from bowgm.sim import parse_results
from bowgm.spice import SpiceError, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())
ROWS = {row["figure"]: row for row in LIMITS["spec"]}
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
TT = CORNERS["tt"]
CLOAD = TT["params"]["cload"]
LEVELS = ("cmp_high_vlo", "cmp_low_vlo", "cmp_high_vhi", "cmp_low_vhi")


def bench(deck, stub, folder, corner="tt", cell=None, **params):
    """Run benches/comparator/DECK on the stand-in STUB; each printed name with its values."""
    corner = CORNERS[corner]
    values = {"vdd": corner["vdd"], **corner["params"], **params}
    head = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    head += f".include {cell or CASES / stub}\n"
    body = (ROOT / "benches" / "comparator" / deck).read_text().split("\n", 1)[1]
    run(folder / deck, f"{deck} on {stub}", head, body)
    return parse_results((folder / deck / "run.log").read_text(), stub)


def passes(figure, value):
    row = ROWS[figure]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def rc(delay_lo_ns, delay_hi_ns, vos_mv=0.0, log=math.log(2)):
    """cmp-rc's parameters for these delays (or settle times, log = ln 10) at vlo and vhi."""
    return {"cmp_vos": vos_mv * 1e-3, "cmp_rlo": delay_lo_ns * 1e-9 / (CLOAD * log),
            "cmp_rhi": delay_hi_ns * 1e-9 / (CLOAD * log)}


@pytest.mark.parametrize("delay_ns", [49, 51])
def test_ramp_delay_is_the_hand_rc_figure(delay_ns, tmp_path):
    got = bench("ramp.sp", "cmp-rc.sp", tmp_path, **rc(delay_ns, delay_ns))
    assert got["delay_ns"] == pytest.approx([delay_ns] * 2, abs=0.05)
    assert [passes("ramp.delay_ns", d) for d in got["delay_ns"]] == [delay_ns < 50] * 2
    assert got["transitions"] == [1, 1] and got["spread_ns"] == pytest.approx([0], abs=0.002)


@pytest.mark.parametrize("lo, hi", [(20, 23.9), (23.9, 20), (20, 24.1), (24.1, 20)])
def test_spread_is_the_larger_delay_minus_the_smaller(lo, hi, tmp_path):
    got = bench("ramp.sp", "cmp-rc.sp", tmp_path, **rc(lo, hi))
    assert got["delay_ns"] == pytest.approx([lo, hi], abs=0.05)
    assert got["spread_ns"] == pytest.approx([abs(lo - hi)], abs=0.02)
    assert passes("ramp.spread_ns", got["spread_ns"][0]) == (abs(lo - hi) < 4)


@pytest.mark.parametrize("vos_mv", [-2.0, 1.0])
def test_an_offset_moves_the_delay_by_offset_over_slope(vos_mv, tmp_path):
    got = bench("ramp.sp", "cmp-rc.sp", tmp_path, **rc(13.863, 13.863, vos_mv))
    hand = 13.863 + vos_mv * 1e-3 / TT["params"]["slope"] * 1e9
    assert got["delay_ns"] == pytest.approx([hand] * 2, abs=0.05)


def test_a_chattering_output_counts_three_transitions(tmp_path):
    got = bench("ramp.sp", "cmp-chatter.sp", tmp_path)
    assert got["transitions"] == [3, 3]
    assert all(0 < d < 2 for d in got["delay_ns"])  # the first rise, not the one 40 ns on
    assert not any(passes("ramp.transitions", n) for n in got["transitions"])


@pytest.mark.parametrize("stub, transitions", [("cmp-stuck-low.sp", 0), ("cmp-inverted.sp", 1)])
def test_an_output_that_never_rises_fails_delay_and_spread(stub, transitions, tmp_path):
    got = bench("ramp.sp", stub, tmp_path)
    assert got["delay_ns"] == [2000, 2000] and got["spread_ns"] == [2000]
    assert got["transitions"] == [transitions] * 2


@pytest.mark.parametrize("lo, hi", [(20, 1e7), (1e7, 20)])
def test_one_run_that_never_rises_fails_the_spread(lo, hi, tmp_path):
    got = bench("ramp.sp", "cmp-rc.sp", tmp_path, **rc(lo, hi))
    assert got["delay_ns"] == pytest.approx([min(lo, 2000), min(hi, 2000)], abs=0.05)
    assert got["spread_ns"] == [2000]


def test_levels_of_the_rc_stand_in_hold_the_sense(tmp_path):
    got = bench("levels.sp", "cmp-rc.sp", tmp_path, **rc(1, 1))
    vdd = TT["vdd"]
    assert [got[n][0] for n in ("out_high_vlo_v", "out_low_vlo_v", "out_high_vhi_v", "out_low_vhi_v")] \
        == pytest.approx([vdd, 0, vdd, 0], abs=1e-6)
    assert got["margin_v"] == pytest.approx([0.1 * vdd], abs=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("which", LEVELS)
@pytest.mark.parametrize("margin_mv", [1, -1])
def test_margin_is_the_least_of_the_four(corner, which, margin_mv, tmp_path):
    vdd = CORNERS[corner]["vdd"]
    levels = {name: (0.95 if "high" in name else 0.05) * vdd for name in LEVELS}
    levels[which] = 0.9 * vdd + margin_mv * 1e-3 if "high" in which else 0.1 * vdd - margin_mv * 1e-3
    got = bench("levels.sp", "cmp-levels.sp", tmp_path, corner, **levels)
    assert got["margin_v"] == pytest.approx([margin_mv * 1e-3], abs=1e-6)
    assert passes("levels.margin_v", got["margin_v"][0]) == (margin_mv > 0)


def test_wrong_levels_give_the_known_negative_margin(tmp_path):
    vdd = TT["vdd"]
    levels = {"cmp_high_vlo": 0.85 * vdd, "cmp_low_vlo": 0, "cmp_high_vhi": vdd, "cmp_low_vhi": 0.2 * vdd}
    assert bench("levels.sp", "cmp-levels.sp", tmp_path, **levels)["margin_v"] == pytest.approx([-0.1 * vdd], abs=1e-6)


@pytest.mark.parametrize("stub", ["cmp-stuck-low.sp", "cmp-inverted.sp"])
def test_levels_of_a_stuck_or_inverted_output(stub, tmp_path):
    assert bench("levels.sp", stub, tmp_path)["margin_v"] == pytest.approx([-0.9 * TT["vdd"]], abs=1e-6)


@pytest.mark.parametrize("settle_ns", [990, 1010])
def test_enable_settle_is_the_hand_rc_figure(settle_ns, tmp_path):
    got = bench("enable.sp", "cmp-rc.sp", tmp_path, **rc(settle_ns, settle_ns, log=math.log(10)))
    # cmp-rc switches as en passes vdd/2, halfway up the deck's 1 ns edge
    assert got["settle_ns"] == pytest.approx([settle_ns + 0.5], abs=0.2)
    assert passes("enable.settle_ns", got["settle_ns"][0]) == (settle_ns < 1000)
    assert got["vpd_v"] == pytest.approx([0], abs=1e-6)


def test_enable_settle_is_the_last_rise_past_0p9_vdd(tmp_path):
    # cmp-wake-dip rises past 0.9 vdd at 44.6 ns, falls back and rises for good at 183.3 ns,
    # then its 1 ns output takes ln 10 ns; its en filter lags the 1 ns edge by about 0.5 ns
    hand = 200 * math.log(1 / 0.4) + math.log(10) + 0.5
    assert bench("enable.sp", "cmp-wake-dip.sp", tmp_path)["settle_ns"] == pytest.approx([hand], abs=0.5)


@pytest.mark.parametrize("stub, levels", [("cmp-stuck-low.sp", {}), ("cmp-inverted.sp", {}),
                                          ("cmp-levels.sp", dict(zip(LEVELS, [1.7, 0, 0.89 * 1.8, 0])))])
def test_enable_without_settling_prints_the_window(stub, levels, tmp_path):
    assert bench("enable.sp", stub, tmp_path, **levels)["settle_ns"] == [3000]


@pytest.mark.parametrize("idd_ua, ipd_na", [(12.5, 37), (29.9, 99), (30.1, 101), (-5, -3)])
def test_supply_prints_the_drawn_currents(idd_ua, ipd_na, tmp_path):
    got = bench("supply.sp", "cmp-supply.sp", tmp_path, cmp_idd=idd_ua * 1e-6, cmp_ipd=ipd_na * 1e-9)
    assert got["idd_ua"] == pytest.approx([idd_ua], rel=1e-5)
    assert got["ipd_na"] == pytest.approx([ipd_na], rel=1e-5)
    if idd_ua > 0:
        assert passes("supply.idd_ua", idd_ua) == (idd_ua < 30)
        assert passes("supply.ipd_na", ipd_na) == (ipd_na < 100)


@pytest.mark.parametrize("vos_mv", [3.217, -7.5, 0, 40])
def test_offset_is_the_stand_ins_with_its_sign(vos_mv, tmp_path):
    got = bench("offset.sp", "cmp-rc.sp", tmp_path, **rc(1, 1, vos_mv))
    assert got["vos_mv"] == pytest.approx([vos_mv], abs=0.002)


@pytest.mark.parametrize("stub", ["cmp-stuck-low.sp", "cmp-inverted.sp"])
def test_offset_without_a_trip_voids_the_run(stub, tmp_path):
    with pytest.raises(SpiceError, match="never crosses vdd/2 upward"):
        bench("offset.sp", stub, tmp_path)


@pytest.mark.parametrize("deck", ["ramp.sp", "levels.sp", "enable.sp", "supply.sp", "offset.sp", "delay_plot.sp"])
@pytest.mark.parametrize("cell", ["cmp-missing.sp", "cmp-five-ports.sp"])
def test_a_missing_or_wrong_cell_fails(deck, cell, tmp_path):
    with pytest.raises(SpiceError):
        bench(deck, cell, tmp_path, **rc(1, 1))


# ---- delay_plot.sp: the datasheet's delay against the common mode and the overdrive ------

INN_V = [0.7, 0.8, 0.9, 1.0, 1.1]
OVERDRIVE_MV = [1, 2, 5, 10, 20, 50]


def test_delay_plot_is_the_hand_rc_figure(tmp_path):
    """R goes linearly from 20 ns/(cload ln 2) at vlo to 40 at vhi: the ramp's delay at the five
    values of inn is R(inn) cload ln 2, 20 to 40 ns in steps of 5; every step at the middle
    of the span decides at once, and out crosses vdd/2 R(0.9 V) cload ln 2 = 30 ns later."""
    got = bench("delay_plot.sp", "cmp-rc.sp", tmp_path, **rc(20, 40))
    assert got["inn_v"] == pytest.approx(INN_V) and got["overdrive_mv"] == OVERDRIVE_MV
    assert got["ramp_delay_ns"] == pytest.approx([20, 25, 30, 35, 40], abs=0.05)
    assert got["step_delay_ns"] == pytest.approx([30] * 6, abs=0.05)


@pytest.mark.parametrize("vos_mv, decided", [(1.9, [False, True]), (2.1, [False, False])])
def test_delay_plot_steps_under_the_offset_print_the_window(vos_mv, decided, tmp_path):
    """An offset just under and just over the 2 mV step: the 1 mV step never decides (2000,
    the window), the 2 mV one decides only under it; the ramp's delay moves by vos/slope."""
    got = bench("delay_plot.sp", "cmp-rc.sp", tmp_path, **rc(20, 20, vos_mv=vos_mv))
    assert [d < 2000 for d in got["step_delay_ns"][:2]] == decided
    assert [d == 2000 for d in got["step_delay_ns"][:2]] == [not d for d in decided]
    assert got["step_delay_ns"][2:] == pytest.approx([20] * 4, abs=0.05)
    assert got["ramp_delay_ns"] == pytest.approx([20 + vos_mv * 10] * 5, abs=0.05)


def test_delay_plot_of_a_stuck_output_prints_the_window(tmp_path):
    got = bench("delay_plot.sp", "cmp-stuck-low.sp", tmp_path)
    assert got["ramp_delay_ns"] == [2000] * 5 and got["step_delay_ns"] == [2000] * 6
