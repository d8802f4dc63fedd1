"""The integrator's benches (benches/integrator/*.sp) and the ramp's post script (ramp_fit.py).

ramp_fit.py runs on synthetic runs that tests/cases/ramp_cases.py writes (its docstring lists
them), and each deck runs in plain ngspice as signoff composes it (a header of a corner's
parameters from the locked specification, the stand-in, the deck's body; no kit models) on the
behavioural stand-ins tests/cases/int-*.sp, with ramp_fit.py after the ramp deck as signoff's post.
Printed figures are judged against the rows of signoff/integrator.limits.toml, with a case just
past each limit.

Hand figures.
- A parabola through (u1, vlo) and (u2, vhi), u the time after t0: out = vlo + s (u - u1) +
  c (u - u1)(u - u2). With x = u - m about the window's middle and h = T/2 (T = u2 - u1),
  (u - u1)(u - u2) = x^2 - h^2, an even function: it moves the least-squares line's level, not its
  slope. On N + 1 equal steps the mean of x^2 is h^2 (N + 2)/(3N), so the line is vlo + s (u - u1)
  - c (T^2/6)(1 - 1/N). out's distance from it is c (x^2 - h^2 (N + 2)/(3N)): at the window's ends
  c (T^2/6)(1 - 1/N), at its middle c (T^2/12)(1 + 2/N) the other way; the largest is the ends'.
  In the synthetic bow_ cases (s = 0.125 V/us, u1 = 0.16 us, u2 = 3.36 us, T = 3.2 us, N = 640,
  vlo - s u1 = vstart), c = 0.58685 mV/us^2 gives nonlin 10.24/6 x 639/640 x 0.58685 = 1.000 mV,
  slope 0.125 V/us, and the line at t0 lies 1.000 mV below vstart (offset_mv -1.000); c < 0 mirrors it.
  On a continuous window (the stand-in in ngspice: out = vstart + offset + s u + c u^2, crossing vlo
  at u1 and vhi at u2, m = (u1 + u2)/2), the line of u^2 is 2 m u - m^2 + h^2/3: slope s + 2 c m,
  offset offset + c (h^2/3 - m^2), nonlin |c| T^2/6.
- Single-point errors d_a at x_a and -d_b at x_b on a straight ramp (N + 1 points, S = sum of x^2)
  move the line by their mean, (d_a - d_b)/(N + 1), plus x (x_a d_a - x_b d_b)/S; the distance at
  each point is its error less that. bumps_0.4_0.2: x_a = -0.76 us, x_b = 0.74 us, S = 548.70 us^2:
  0.4 (1 - 1/641 - 0.5776/548.70) + 0.2 (1/641 - 0.5624/548.70) = 0.39906 mV.
- The ideal stand-in's out relaxes to vstart + offset from 0 in tau after en's mid-edge, and enters
  the 1% band 0.5 ns + tau ln(vstart/(0.01 vstart + offset)) after the edge; its ramp starts at
  rst's mid-edge, t0.
"""
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bowgm.sim import parse_results
from bowgm.spice import SpiceError, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIT = "benches/integrator/ramp_fit.py"
LIMITS = tomllib.loads((ROOT / "signoff" / "integrator.limits.toml").read_text())
ROWS = {row["figure"]: row for row in LIMITS["spec"]}
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
TT = CORNERS["tt"]["params"]
VSTART, VLO, VHI = TT["vstart"], TT["vlo"], TT["vhi"]
BAND = 0.01 * VSTART
IDEAL = {"int_slope": 0.116e6, "int_offset": 0.0, "int_tau": 10e-9, "int_idd": 20e-6, "int_ihold": 20e-6,
         "int_ipd": 10e-9}

sys.path.insert(0, str(CASES))
import ramp_cases  # noqa: E402


def passes(figure, value):
    row = ROWS[figure]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def fit(folder, corner=None):
    """ramp_fit.py as signoff's post runs it: python3 from the project's root, the run folder in
    SIGNOFF_DIR and the corner's parameters in SIGNOFF_<NAME> when a corner is given."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if corner:
        env |= {f"SIGNOFF_{k.upper()}": str(v) for k, v in CORNERS[corner]["params"].items()}
    return subprocess.run(["python3", FIT], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(folder, corner=None):
    done = fit(folder, corner)
    assert done.returncode == 0, done.stderr
    got = parse_results(done.stdout, FIT)
    assert sorted(got) == ["nonlin_mv", "offset_mv", "slope_vus", "start_mv"]
    return {name: values[0] for name, values in got.items()}


def refused(folder, corner=None):
    done = fit(folder, corner)
    assert done.returncode != 0 and done.stdout == ""
    return done.stderr


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    out = tmp_path_factory.mktemp("ramp_cases")
    subprocess.run([sys.executable, str(CASES / "ramp_cases.py"), str(out)], check=True)
    return out


# ---- ramp_fit.py on synthetic runs ----------------------------------------------------

@pytest.mark.parametrize("offset_mv", [0, 4.9, 5.1, -5.1])
def test_a_straight_ramp_gives_no_bow_its_slope_and_its_start(offset_mv, synthetic):
    got = figures(synthetic / f"straight_{offset_mv:+g}", "tt")
    assert got["slope_vus"] == pytest.approx(0.116, rel=1e-8)
    assert got["nonlin_mv"] == pytest.approx(0, abs=1e-6)
    assert got["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert got["start_mv"] == pytest.approx(abs(offset_mv), abs=1e-6)
    assert passes("ramp.start_mv", got["start_mv"]) == (abs(offset_mv) < 5)


@pytest.mark.parametrize("slope", [0.083, 0.085, 0.159, 0.161])
def test_slopes_either_side_of_each_limit(slope, synthetic):
    got = figures(synthetic / f"slope_{slope:g}")
    assert got["slope_vus"] == pytest.approx(slope, rel=1e-8)
    assert passes("ramp.slope_vus", got["slope_vus"]) == (0.084 <= slope <= 0.160)


@pytest.mark.parametrize("nonlin_mv", [1, -1, 0.29, 0.31, -0.29, -0.31])
def test_a_bow_gives_the_hand_figure(nonlin_mv, synthetic):
    got = figures(synthetic / f"bow_{nonlin_mv:+g}")
    assert got["nonlin_mv"] == pytest.approx(abs(nonlin_mv), rel=1e-6)
    assert got["slope_vus"] == pytest.approx(0.125, rel=1e-8)
    assert got["offset_mv"] == pytest.approx(-nonlin_mv, rel=1e-6)
    assert passes("ramp.nonlin_mv", got["nonlin_mv"]) == (abs(nonlin_mv) < 0.3)


def test_the_hand_curvature_of_one_millivolt():
    assert ramp_cases.bow_curvature(1) * 1e3 / 1e12 == pytest.approx(0.58685, rel=1e-4)


@pytest.mark.parametrize("d_a, d_b", [(0.4, 0.2), (0.2, 0.4)])
def test_the_largest_of_unequal_errors_in_either_order(d_a, d_b, synthetic):
    n = ramp_cases.K2 - ramp_cases.K1
    step = ramp_cases.STEP
    xs = [(k - n / 2) * step for k in range(n + 1)]
    x_a, x_b = xs[200 - ramp_cases.K1], xs[500 - ramp_cases.K1]
    s = sum(x * x for x in xs)
    mean, tilt = (d_a - d_b) / (n + 1), (x_a * d_a - x_b * d_b) / s
    hand = max(abs(d_a - mean - tilt * x_a), abs(-d_b - mean - tilt * x_b))
    got = figures(synthetic / f"bumps_{d_a:g}_{d_b:g}")
    assert got["nonlin_mv"] == pytest.approx(hand, rel=1e-6)
    assert got["nonlin_mv"] == pytest.approx(max(d_a, d_b), rel=0.003)


def test_the_hand_figure_of_the_bumps():
    assert 0.4 * (1 - 1 / 641 - 0.5776 / 548.70) + 0.2 * (1 / 641 - 0.5624 / 548.70) == pytest.approx(0.39906, abs=1e-5)


def test_fifty_points_in_the_window_are_enough(synthetic):
    assert figures(synthetic / "step_64ns")["slope_vus"] == pytest.approx(0.125, rel=1e-8)


@pytest.mark.parametrize("case, says", [
    ("slow", "never passes vhi"), ("dead", "never reaches vlo"), ("flat", "never reaches vlo"),
    ("step_66ns", "only 49 time points"), ("early_end", "not rst's falling edge"),
    ("garbled_value", "line 401: '1.0O5e+00' is not a number"), ("garbled_columns", "line 401: garbled"),
    ("garbled_header", "line 1: garbled"), ("garbled_time", "line 401: time"), ("empty", "empty"),
    ("no_data", "ramp_out.txt: cannot read"), ("no_params", "ramp_par.txt: cannot read"),
    ("par_missing_key", "no value for vhi_v"), ("par_garbled", "line 3: garbled"), ("par_nan", "not a finite number")])
def test_a_run_without_figures_fails_naming_its_file(case, says, synthetic):
    said = refused(synthetic / case)
    assert says in said and str(synthetic / case) in said


def test_a_corner_value_unlike_the_decks_fails(synthetic, monkeypatch):
    monkeypatch.setitem(CORNERS["tt"]["params"], "vlo", 0.71)
    assert "vlo_v = 0.7 but SIGNOFF_VLO = 0.71" in refused(synthetic / "straight_+0", "tt")


def test_no_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run(["python3", FIT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "no run folder" in done.stderr


# ---- the decks on stand-ins --------------------------------------------------------------

def bench(deck, stub, folder, corner="tt", cell=None, **params):
    """Run benches/integrator/DECK on the stand-in STUB in FOLDER/DECK; each printed name with its values."""
    c = CORNERS[corner]
    values = {"vdd": c["vdd"], **c["params"], **params}
    head = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    head += f".include {cell or CASES / stub}\n"
    body = (ROOT / "benches" / "integrator" / deck).read_text().split("\n", 1)[1]
    run(folder / deck, f"{deck} on {stub}", head, body)
    return parse_results((folder / deck / "run.log").read_text(), stub)


def ramp(folder, stub="int-ideal.sp", corner="tt", **params):
    """The ramp deck, then ramp_fit.py on its run folder as signoff's post."""
    assert bench("ramp.sp", stub, folder, corner, **(IDEAL | params)) == {}
    return folder / "ramp.sp"


@pytest.mark.parametrize("slope", [0.072, 0.083, 0.085, 0.116, 0.159, 0.161])
def test_ramp_deck_reads_the_ideal_slope(slope, tmp_path):
    got = figures(ramp(tmp_path, int_slope=slope * 1e6, int_offset=1e-3), "tt")
    assert got["slope_vus"] == pytest.approx(slope, rel=1e-6)
    assert got["nonlin_mv"] == pytest.approx(0, abs=1e-4)
    assert got["start_mv"] == pytest.approx(1, abs=1e-3)
    assert passes("ramp.slope_vus", got["slope_vus"]) == (0.084 <= slope <= 0.160)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_ramp_deck_at_the_other_supplies(corner, tmp_path):
    got = figures(ramp(tmp_path, corner=corner, int_offset=-2e-3), corner)
    assert got["slope_vus"] == pytest.approx(0.116, rel=1e-6)
    assert got["offset_mv"] == pytest.approx(-2, abs=1e-3)


@pytest.mark.parametrize("offset_mv", [4.9, 5.1, -4.9, -5.1])
def test_ramp_deck_reads_the_start_error_with_its_sign(offset_mv, tmp_path):
    got = figures(ramp(tmp_path, int_offset=offset_mv * 1e-3), "tt")
    assert got["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert got["start_mv"] == pytest.approx(abs(offset_mv), abs=1e-3)
    assert passes("ramp.start_mv", got["start_mv"]) == (abs(offset_mv) < 5)


def test_ramp_deck_stops_just_past_vhi(tmp_path):
    folder = ramp(tmp_path, int_slope=0.160e6)
    last = (folder / "ramp_out.txt").read_text().splitlines()[-1].split()
    t, v = float(last[0]), float(last[1])
    assert VHI + 0.01 < v <= VHI + 0.01 + 0.160e6 * 5e-9 * 1.001
    assert t == pytest.approx(1e-6 + (VHI + 0.01 - VSTART) / 0.160e6, abs=5e-9)


def test_ramp_deck_too_slow_for_vhi_runs_to_its_end_and_the_fit_fails(tmp_path):
    folder = ramp(tmp_path, int_slope=0.06e6)
    last = (folder / "ramp_out.txt").read_text().splitlines()[-1].split()
    assert float(last[0]) == pytest.approx(7e-6) and float(last[1]) == pytest.approx(VSTART + 0.36, abs=1e-6)
    assert "never passes vhi" in refused(folder, "tt")


def test_ramp_deck_on_a_dead_output_fails_the_fit(tmp_path):
    assert "never reaches vlo" in refused(ramp(tmp_path, "int-dead.sp"), "tt")


def crossing(level, slope, curv, offset):
    """u > 0 where vstart + offset + slope u + curv u^2 = level (the root nearer 0)."""
    rise = level - VSTART - offset
    return 2 * rise / (slope + math.sqrt(slope * slope + 4 * curv * rise))


def bow_hand(slope, curv, offset):
    """slope_vus, nonlin_mv and offset_mv of out = vstart + offset + slope u + curv u^2 on its
    continuous window (the module's docstring)."""
    u1, u2 = (crossing(v, slope, curv, offset) for v in (VLO, VHI))
    m, h = (u1 + u2) / 2, (u2 - u1) / 2
    return (slope + 2 * curv * m) * 1e-6, abs(curv) * (2 * h) ** 2 / 6 * 1e3, (offset + curv * (h * h / 3 - m * m)) * 1e3


def curvature_for(nonlin_mv, slope, offset):
    """The curvature (signed as NONLIN) whose window gives |NONLIN|: the window's length moves with it."""
    span = (VHI - VLO) / slope
    for _ in range(30):
        curv = math.copysign(6 * abs(nonlin_mv) * 1e-3 / span ** 2, nonlin_mv)
        span = crossing(VHI, slope, curv, offset) - crossing(VLO, slope, curv, offset)
    return curv


@pytest.mark.parametrize("nonlin_mv", [0.29, 0.31, -0.29, -0.31, 2.0])
def test_ramp_deck_on_a_bowed_stand_in_gives_the_hand_figures(nonlin_mv, tmp_path):
    curv = curvature_for(nonlin_mv, 0.116e6, 0.5e-3)
    slope, nonlin, offset = bow_hand(0.116e6, curv, 0.5e-3)
    assert nonlin == pytest.approx(abs(nonlin_mv), rel=1e-9)
    got = figures(ramp(tmp_path, "int-bow.sp", int_slope=0.116e6, int_curv=curv, int_offset=0.5e-3), "tt")
    assert got["nonlin_mv"] == pytest.approx(nonlin, rel=0.01)
    assert got["slope_vus"] == pytest.approx(slope, rel=1e-4)
    assert got["offset_mv"] == pytest.approx(offset, abs=0.01 * abs(nonlin_mv) + 1e-3)
    assert passes("ramp.nonlin_mv", got["nonlin_mv"]) == (abs(nonlin_mv) < 0.3)


def tau_for(settle_us, offset=0.0):
    return (settle_us * 1e-6 - 0.5e-9) / math.log(VSTART / (BAND + offset))


@pytest.mark.parametrize("settle_us", [1.98, 2.02, 0.3])
def test_enable_settle_is_the_hand_figure(settle_us, tmp_path):
    tau = tau_for(settle_us)
    got = bench("enable.sp", "int-ideal.sp", tmp_path, **(IDEAL | {"int_tau": tau}))
    assert got["settle_us"] == pytest.approx([settle_us], abs=0.002)
    assert passes("enable.settle_us", got["settle_us"][0]) == (settle_us < 2)
    # echo prints 6 digits
    assert got["vend_v"] == pytest.approx([VSTART * (1 - math.exp(-(6e-6 - 0.5e-9) / tau))], abs=2e-6)


def test_enable_settles_to_an_offset_inside_the_band(tmp_path):
    offset = 6.5e-3
    tau = tau_for(1.0, offset)
    got = bench("enable.sp", "int-ideal.sp", tmp_path, **(IDEAL | {"int_tau": tau, "int_offset": offset}))
    assert got["settle_us"] == pytest.approx([1.0], abs=0.002)


@pytest.mark.parametrize("stub, params", [("int-dead.sp", {}), ("int-ideal.sp", {"int_offset": 7e-3, "int_tau": 0.1e-6})])
def test_enable_without_settling_in_the_band_prints_the_window(stub, params, tmp_path):
    assert bench("enable.sp", stub, tmp_path, **(IDEAL | params))["settle_us"] == [6]


@pytest.mark.parametrize("idd_ua, ipd_na", [(20, 10), (99.9, 99), (100.1, 101), (-5, -3)])
def test_supply_prints_the_ramping_and_powered_down_currents(idd_ua, ipd_na, tmp_path):
    # the held current differs from the ramping one: the window must lie after rst falls
    params = IDEAL | {"int_idd": idd_ua * 1e-6, "int_ihold": 50e-6, "int_ipd": ipd_na * 1e-9}
    got = bench("supply.sp", "int-ideal.sp", tmp_path, **params)
    assert got["idd_ua"] == pytest.approx([idd_ua], rel=1e-5)
    assert got["ipd_na"] == pytest.approx([ipd_na], rel=1e-5)
    if idd_ua > 0:
        assert passes("supply.idd_ua", idd_ua) == (idd_ua < 100)
        assert passes("supply.ipd_na", ipd_na) == (ipd_na < 100)


@pytest.mark.parametrize("deck", ["ramp.sp", "enable.sp", "supply.sp"])
@pytest.mark.parametrize("cell", ["int-missing.sp", "int-five-ports.sp"])
def test_a_missing_or_wrong_cell_fails(deck, cell, tmp_path):
    with pytest.raises(SpiceError):
        bench(deck, cell, tmp_path, **IDEAL)
