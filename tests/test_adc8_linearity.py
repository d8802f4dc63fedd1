"""The linearity post script of adc8 (benches/adc8/linearity.py) on synthetic deck outputs.

Each case is written by tests/cases/linearity_cases.py into its own folder and the script runs
as signoff runs it (python3, from the project's root, $SIGNOFF_DIR and the corner's
$SIGNOFF_FCLK, $SIGNOFF_VLO, $SIGNOFF_VHI set); its printed figures are read back and judged
against the rows of signoff/adc8.limits.toml where a case sits at a limit.

Hand figures (T = 1/fclk, L = s T the code width of a straight ramp of slope s, n(v) the
count of periods from t0 to the trip at v, transition k where n = k):

- Straight ramp, constant delay D: n(v) = (v - vstart)/L + D/T is linear, so every code is L
  wide: INL = DNL = 0, code_vhi = floor(n(vhi)), lsb_mv = (vhi - vlo)/(code_vhi - code_vlo).
- Bow: ramp vstart + s tau - c tau^2, constant delay D. Transition k lies at tau_k = k T - D,
  v_k = vstart + s tau_k - c tau_k^2, a quadratic in k: v_k = A + B k - C k^2 with
  C = c T^2. A parabola minus its chord through k_a and k_b is C (k - k_a)(k_b - k), so
  INL_k = C (k - k_a)(k_b - k) / LSB with LSB = (v_kb - v_ka)/(k_b - k_a), largest in the
  middle: C N^2/4 / LSB for N = k_b - k_a even, C (N^2 - 1)/4 / LSB for N odd.
  DNL_k = (v_k+1 - v_k)/LSB - 1 = C (k_a + k_b - 2k - 1)/LSB, largest at both ends,
  C (N - 1)/LSB.
- One lost clock edge: the ramp jumps up by one L at tau = (m + 1/2) T (between edges, so no
  transition falls on the jump). Transitions below the jump stay at vstart + k L, those above
  move to vstart + (k + 1) L: code m is 2 L wide. Over the N = k_b - k_a codes between the end
  transitions the line's LSB is L (N + 1)/N, so DNL_m = 2N/(N + 1) - 1 = (N - 1)/(N + 1) and
  every other code -1/(N + 1): dnl_lsb = 1 - 2/(N + 1), within 2/(N + 1) of 1 (one code more
  is counted below the jump than above: the lost edge's code holds two).
- A tent in the delay: D0 at every instance but the middle one (vin = 0.9 V), D0 + a T there.
  The delay is linear between instances, so n(v) = (v - vstart)/L + D0/T + a tent(v) with
  tent 1 at 0.9 V and 0 at 0.8 and 1.0 V; the end transitions see D0 only, so the line's LSB is
  L. With D0 chosen so that a transition k_c lands on 0.9 V, (0.9 - vstart)/L + D0/T + a = k_c,
  that transition sits a L below the line: INL = -a there, the largest magnitude.
- Moved transitions (a ramp through (k T, v_k), no delay, so transition k is v_k): moving
  transition j by e L (ends unmoved) gives INL_j = e, DNL_j-1 = e, DNL_j = -e.
"""
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "adc8" / "linearity.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import linearity_cases as cases  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
ROWS = {row["figure"]: row for row in LIMITS["spec"]}
L = 0.116e6 * cases.T  # a straight ramp's code width at the design's 0.116 V/us, V


def run(folder, fclk=cases.FCLK, vlo=cases.VLO, vhi=cases.VHI, drop=()):
    """Run the script on FOLDER as signoff does: (exit status, figures, stderr)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_FCLK": repr(fclk), "SIGNOFF_VLO": repr(vlo),
            "SIGNOFF_VHI": repr(vhi), "SIGNOFF_CORNER": "tt"}
    for name in drop:
        env.pop(name)
    done = subprocess.run(["python3", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        assert m, f"unparsed line {line!r}"
        figures.setdefault(m[1], []).append(float(m[2]))
    one = {name: values[0] for name, values in figures.items() if len(values) == 1}
    one["delay_ns"] = figures.get("delay_ns")
    return done.returncode, one, done.stderr


def ok(folder, **kw):
    status, figures, err = run(folder, **kw)
    assert status == 0, err
    return figures


def meets(figure, value):
    row = ROWS[figure]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def straight_case(folder, slope=0.116e6, delay=0.0, **kw):
    ramp, crossing = cases.straight(slope)
    cases.write(folder, ramp, crossing, delays=[delay] * len(cases.VINS), **kw)


def n_straight(v, slope, delay=0.0):
    return ((v - cases.VSTART) / slope + delay) * cases.FCLK


# ---- straight ramps ---------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.0, 13.7e-9, -4.1e-9])
def test_a_straight_ramp_with_a_constant_delay_has_no_inl_or_dnl(delay, tmp_path):
    straight_case(tmp_path, delay=delay)
    got = ok(tmp_path)
    assert got["inl_lsb"] < 1e-5 and got["dnl_lsb"] < 1e-5
    code_vlo = math.floor(n_straight(cases.VLO, 0.116e6, delay))
    code_vhi = math.floor(n_straight(cases.VHI, 0.116e6, delay))
    assert (got["code_vlo"], got["code_vhi"]) == (code_vlo, code_vhi)
    assert got["lsb_mv"] == pytest.approx((cases.VHI - cases.VLO) / (code_vhi - code_vlo) * 1e3, rel=1e-5)
    assert got["lsb_line_mv"] == pytest.approx(L * 1e3, rel=1e-6)
    assert got["delay_ns"] == pytest.approx([delay * 1e9] * 5, abs=1e-4)
    rows = (tmp_path / "linearity.csv").read_text().splitlines()
    assert rows[0] == "k,vin_v,inl_lsb,dnl_lsb" and len(rows) == 1 + got["codes"] + 1


@pytest.mark.parametrize("code", [250, 251])
def test_code_vhi_either_side_of_its_limit(code, tmp_path):
    # n(vhi) = code + 1/2: the slope that puts vhi in the middle of CODE.
    slope = (cases.VHI - cases.VSTART) / ((code + 0.5) * cases.T)
    straight_case(tmp_path, slope=slope, end=8e-6)
    got = ok(tmp_path)
    assert got["code_vhi"] == code
    assert meets("linearity.code_vhi", got["code_vhi"]) == (code <= 250)


def test_a_count_past_255_saturates(tmp_path):
    slope = (cases.VHI - cases.VSTART) / (300 * cases.T)
    straight_case(tmp_path, slope=slope, end=8e-6)
    got = ok(tmp_path)
    assert got["code_vhi"] == 255 and not meets("linearity.code_vhi", 255)
    assert got["inl_lsb"] < 1e-5  # the codes up to transition 256 are still judged


@pytest.mark.parametrize("steps", [124, 125])
def test_lsb_either_side_of_its_limit(steps, tmp_path):
    # code_vhi - code_vlo = STEPS: n(vlo) and n(vhi) land mid-code with L = 0.4 V/STEPS
    # (3.226 mV at 124, 3.2 mV at 125), vstart moved to keep both off a transition.
    width = (cases.VHI - cases.VLO) / steps
    ramp, crossing = cases.straight(width / cases.T)
    shift = cases.VLO - (cases.VSTART + 6.5 * width)  # vlo at n = 6.5

    def ramp_shifted(tau):
        return ramp(tau) + shift

    def crossing_shifted(v):
        return crossing(v - shift)
    cases.write(tmp_path, ramp_shifted, crossing_shifted)
    got = ok(tmp_path)
    assert got["code_vhi"] - got["code_vlo"] == steps
    assert got["lsb_mv"] == pytest.approx(400 / steps, rel=1e-5)
    assert meets("linearity.lsb_mv", got["lsb_mv"]) == (steps >= 125)


# ---- a bow -------------------------------------------------------------------------------

def bow_hand(slope, c, delay):
    """k_a, k_b, INL and DNL of the bowed ramp by the docstring's formulas."""
    cross = cases.bowed(slope, c)[1]
    n_lo = (cross(cases.VLO) + delay) * cases.FCLK
    n_hi = (cross(cases.VHI) + delay) * cases.FCLK
    k_a, k_b = math.ceil(n_lo), math.floor(n_hi)
    t = cases.T

    def v(k):
        tau = k * t - delay
        return cases.VSTART + slope * tau - c * tau * tau
    lsb = (v(k_b) - v(k_a)) / (k_b - k_a)
    cc = c * t * t
    inl = max(abs(cc * (k - k_a) * (k_b - k)) for k in range(k_a, k_b + 1)) / lsb
    dnl = abs(cc) * (k_b - k_a - 1) / lsb
    return k_a, k_b, inl, dnl


@pytest.mark.parametrize("c, delay", [(3.0e8, 0.0), (-2.5e8, 7.3e-9), (1.2e8, 21.0e-9)])
def test_a_bowed_ramp_gives_the_hand_inl(c, delay, tmp_path):
    ramp, crossing = cases.bowed(0.116e6, c)
    cases.write(tmp_path, ramp, crossing, delays=[delay] * 5)
    got = ok(tmp_path)
    k_a, k_b, inl, dnl = bow_hand(0.116e6, c, delay)
    assert got["codes"] == k_b - k_a
    assert got["inl_lsb"] == pytest.approx(inl, abs=2e-4)
    assert got["dnl_lsb"] == pytest.approx(dnl, abs=2e-4)
    assert abs(got["inl_k"] - (k_a + k_b) / 2) <= 1


@pytest.mark.parametrize("target", [0.49, 0.51])
def test_inl_either_side_of_its_limit(target, tmp_path):
    # The bow c that gives INL = TARGET by the hand formula (found by bisection on it).
    lo, hi = 1e6, 2e9
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if bow_hand(0.116e6, mid, 0.0)[2] < target else (lo, mid)
    ramp, crossing = cases.bowed(0.116e6, lo)
    cases.write(tmp_path, ramp, crossing)
    got = ok(tmp_path)
    assert got["inl_lsb"] == pytest.approx(target, abs=1e-3)
    assert meets("linearity.inl_lsb", got["inl_lsb"]) == (target < 0.5)


# ---- a lost clock edge -------------------------------------------------------------------

def test_one_lost_clock_edge_gives_a_dnl_of_one(tmp_path):
    m = 90  # the jump between edges 90 and 91, at 0.68 + 90.5 L = 0.890 V, no instance there
    ramp, crossing, extra = cases.stepped(0.116e6, (m + 0.5) * cases.T, L)
    cases.write(tmp_path, ramp, crossing, extra=extra)
    got = ok(tmp_path)
    n = got["codes"]
    assert got["dnl_k"] == m
    assert got["dnl_lsb"] == pytest.approx((n - 1) / (n + 1), abs=1e-6)
    assert got["dnl_lsb"] == pytest.approx(1, abs=2 / (n + 1) + 1e-6)
    assert got["inl_lsb"] < 1 and got["inl_k"] in (m, m + 1)  # the INL steps by about 1 there
    assert not meets("linearity.dnl_lsb", got["dnl_lsb"])


# ---- the delay interpolated between instances --------------------------------------------

def test_a_delay_tent_at_the_middle_instance_gives_its_inl(tmp_path):
    a = 0.4
    exact = (0.9 - cases.VSTART) / L + a
    k_c = math.ceil(exact) + 1
    d0 = (k_c - exact) * cases.T  # so that transition k_c lands on 0.9 V
    delays = [d0, d0, d0 + a * cases.T, d0, d0]
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, delays=delays)
    got = ok(tmp_path)
    assert got["inl_lsb"] == pytest.approx(a, abs=1e-6)
    assert got["inl_k"] == k_c
    assert got["lsb_line_mv"] == pytest.approx(L * 1e3, rel=1e-6)
    assert got["dnl_lsb"] < 0.03  # the tent's sides: about a L / 0.1 V = 0.009 LSB a code
    assert got["delay_ns"] == pytest.approx([d * 1e9 for d in delays], abs=1e-4)


# ---- unequal errors in both orders -------------------------------------------------------

def moved(folder, moves):
    """A ramp through transitions vstart + k L, with transition j moved by e L for each
    (j, e) in MOVES."""
    levels = [cases.VSTART + k * L for k in range(300)]
    for j, e in moves:
        levels[j] += e * L
    ramp, crossing, extra = cases.knots(levels)
    cases.write(folder, ramp, crossing, extra=extra)
    return ok(folder)


@pytest.mark.parametrize("moves, inl, at", [
    ([(40, 0.4), (150, -0.25)], 0.4, 40),
    ([(40, -0.25), (150, 0.4)], 0.4, 150),
    ([(40, -0.4), (150, 0.25)], 0.4, 40),
    ([(40, 0.25), (150, -0.4)], 0.4, 150),
])
def test_the_largest_inl_magnitude_in_either_order_and_sign(moves, inl, at, tmp_path):
    got = moved(tmp_path, moves)
    assert got["inl_lsb"] == pytest.approx(inl, abs=1e-6) and got["inl_k"] == at
    assert got["dnl_lsb"] == pytest.approx(inl, abs=1e-6)


def widened(folder, wide, narrow, x):
    """Code WIDE made x L wider and each code of NARROW x/len(NARROW) L narrower (the
    transitions between them moved), the ends unmoved: DNL +x and -x/len(NARROW)."""
    shift = [0.0] * 300
    for j in range(300):
        shift[j] = x * (j > wide) - x / len(narrow) * sum(j > q for q in narrow)
    levels = [cases.VSTART + (k + shift[k]) * L for k in range(300)]
    ramp, crossing, extra = cases.knots(levels)
    cases.write(folder, ramp, crossing, extra=extra)
    return ok(folder)


@pytest.mark.parametrize("wide, narrow, x", [
    (40, [100, 160], 0.3), (160, [40, 100], 0.3), (40, [100, 160], -0.3), (160, [40, 100], -0.3)])
def test_the_largest_dnl_magnitude_in_either_order_and_sign(wide, narrow, x, tmp_path):
    got = widened(tmp_path, wide, narrow, x)
    assert got["dnl_lsb"] == pytest.approx(0.3, abs=1e-6) and got["dnl_k"] == wide


@pytest.mark.parametrize("x", [0.24, 0.26])
def test_dnl_either_side_of_its_limit(x, tmp_path):
    got = widened(tmp_path, 60, [120, 130], x)
    assert got["dnl_lsb"] == pytest.approx(x, abs=1e-6)
    assert meets("linearity.dnl_lsb", got["dnl_lsb"]) == (x < 0.25)


# ---- inputs that must fail ---------------------------------------------------------------

def fails(folder, *words, **kw):
    status, figures, err = run(folder, **kw)
    assert status != 0 and not {k: v for k, v in figures.items() if v is not None}, (status, figures)
    for word in words:
        assert word in err, err
    return err


@pytest.mark.parametrize("name", ["trips.txt", "ramps.txt"])
def test_a_missing_file_fails_naming_it(name, tmp_path):
    straight_case(tmp_path)
    (tmp_path / name).unlink()
    fails(tmp_path, str(tmp_path / name), "no such file")


@pytest.mark.parametrize("name, line, new, words", [
    ("trips.txt", 7, "trip_3 = nan", ["trips.txt, line 7", "trip_3", "not a finite number"]),
    ("trips.txt", 7, "trip_3 = failed", ["trips.txt, line 7", "'failed' is not a number"]),
    ("trips.txt", 4, "vin_2 0.8", ["trips.txt, line 4", "not a 'name = value' line"]),
    ("trips.txt", 11, "trip_4 = 1e-6", ["trips.txt, line 11", "trip_4 given twice"]),
    ("trips.txt", 1, "t1 = 1e-6", ["trips.txt", "no t0"]),
    ("trips.txt", 5, "trop_2 = 1e-6", ["trips.txt", "no trip_2"]),
    ("ramps.txt", 1, "tame v(x1) v(x2) v(x3) v(x4) v(x5)", ["ramps.txt, line 1", "'time'"]),
    ("ramps.txt", 3, "1e-9 0.68 0.68 0.68 0.68 0.68 0.68", ["ramps.txt, line 3", "7 fields, not 6"]),
    ("ramps.txt", 4, "2e-9x 0.68 0.68 0.68 0.68 0.68", ["ramps.txt, line 4", "'2e-9x' is not a number"]),
    ("ramps.txt", 5, "0.5e-9 0.68 0.68 0.68 0.68 0.68", ["ramps.txt, line 5", "runs backward"]),
])
def test_a_garbled_file_fails_naming_it_and_the_line(name, line, new, words, tmp_path):
    straight_case(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line - 1] = new
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, *words)


def test_an_empty_ramps_file_fails(tmp_path):
    straight_case(tmp_path)
    (tmp_path / "ramps.txt").write_text("")
    fails(tmp_path, "ramps.txt: empty")


def test_a_cut_ramps_file_fails(tmp_path):
    straight_case(tmp_path)
    path = tmp_path / "ramps.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n" + lines[3000][:20] + "\n")
    fails(tmp_path, "ramps.txt, line 3001", "fields, not 6")


def test_more_ramp_columns_than_instances_fails(tmp_path):
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, names=[f"v(x{i}.r)" for i in range(5)])
    path = tmp_path / "ramps.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0] + " v(x6.r)"] + [line + " 0.7" for line in lines[1:]]) + "\n")
    fails(tmp_path, "ramps.txt, line 1", "6 ramp columns for 5 instances")


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_FCLK", "SIGNOFF_VLO", "SIGNOFF_VHI"])
def test_a_missing_variable_fails_naming_it(variable, tmp_path):
    straight_case(tmp_path)
    fails(tmp_path, f"${variable} is not set", drop=[variable])


def test_a_ramp_that_never_reaches_vhi_fails(tmp_path):
    # The ramp flattens at 1.09 V: instance 5 (vin 1.1 V) then never trips in this model,
    # so its trip is written as if it had; the ramp is what must stop the script.
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, lambda tau: min(ramp(tau), 1.09), crossing)
    fails(tmp_path, "never reaches vhi = 1.1 V", "its highest after t0 is 1.09 V")


def test_a_run_cut_before_the_ramp_reaches_vhi_fails(tmp_path):
    straight_case(tmp_path, end=4e-6)  # 0.68 + 0.116 x 3 = 1.028 V at the end
    fails(tmp_path, "never reaches vhi = 1.1 V")


def test_four_instances_are_too_few(tmp_path):
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, vins=[0.7, 0.85, 0.95, 1.1])
    fails(tmp_path, "4 instances", "5 or more")


@pytest.mark.parametrize("vins", [[0.71, 0.8, 0.9, 1.0, 1.1], [0.7, 0.8, 0.9, 1.0, 1.09]])
def test_instances_that_do_not_span_vlo_to_vhi_fail(vins, tmp_path):
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, vins=vins)
    fails(tmp_path, "the instances span", "not vlo = 0.7 to vhi = 1.1 V")


def test_two_instances_at_one_vin_fail(tmp_path):
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, vins=[0.7, 0.8, 0.9, 0.9, 1.1])
    fails(tmp_path, "share vin = 0.9 V")


def test_a_trip_before_t0_fails(tmp_path):
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, delays=[-0.5e-6, 0, 0, 0, 0])
    fails(tmp_path, "instance 1", "not after t0")


def test_a_ramp_that_starts_above_its_vin_fails(tmp_path):
    # vin 0.6 V lies below vstart 0.68 V: its crossing can't be read (its trip is written
    # 1 ns after t0).
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, lambda v: max(crossing(v), 1e-9), vins=[0.6, 0.8, 0.9, 1.0, 1.1])
    fails(tmp_path, "starts at 0.68 V, at or above 0.6 V")


def test_a_transfer_that_falls_fails(tmp_path):
    # The delay falls by 3 periods from the instance at 0.8 V to the one at 0.9 V while the
    # ramp's crossing rises by 0.1 V / L = 43 periods: no fall. A fall of 50 periods is one.
    ramp, crossing = cases.straight(0.116e6)
    cases.write(tmp_path, ramp, crossing, delays=[1.2e-6, 1.2e-6, 0.2e-6, 0.2e-6, 0.2e-6])
    fails(tmp_path, "the transfer falls", "a transition is not one vin")
    cases.write(tmp_path, ramp, crossing, delays=[0.1e-6, 0.1e-6, 0.04e-6, 0.04e-6, 0.04e-6])
    assert run(tmp_path)[0] == 0
