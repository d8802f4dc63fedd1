"""The sizer (bowgm size NAME), its phase-margin prediction, and the proof's judgement (bowgm proof).

Sizer errors (architecture 5.3, design review DR-6): a missing, garbled or unit-less spec or
limits file, an unknown key, a negative value, a kit that is not on this machine and an
infeasible target each exit 1 with a message naming the key or the failing rows, and write no
output. DR-5: a pair at gm/ID = 24 /V (weak inversion, VGS - Vt < 0) sizes with a positive
predicted gain within 3 dB of ngspice at tt.
"""
import cmath
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowgm import proof, search, size, spice, twostage
from bowgm.blocks import ota
from bowgm.sim import parse_results, require

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def spec_cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("spec_cases")
    done = subprocess.run([sys.executable, str(CASES / "spec_cases.py"), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def run_size(tmp_path, spec=None, limits=None):
    out = tmp_path / "out" / "ota.sizing.json"
    cmd = [sys.executable, "-m", "bowgm", "size", "ota", "--out", str(out)]
    if spec:
        cmd += ["--spec", str(spec)]
    if limits:
        cmd += ["--limits", str(limits)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return done, out


def limits_case(tmp_path, name, edit):
    """signoff/ota.limits.toml with one edit, written to tmp_path."""
    text = (ROOT / "signoff" / "ota.limits.toml").read_text()
    path = tmp_path / name
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("case, words", [
    ("spec-unitless.toml", "'choices.finger_pair' = 5 has no unit"),
    ("spec-negative.toml", "'search.l_pair[0]' = '-2 um' is negative"),
    ("spec-unknown-key.toml", "unknown key 'choices.rz_kohm'"),
    ("spec-unsorted-list.toml", "'search.gm_id_pair' must list distinct values in rising order"),
    ("spec-not-a-list.toml", "'search.gm_id_out' must be a list"),
    ("spec-unknown-section.toml", "unknown key 'serach'"),
    ("spec-garbled.toml", "garbled"),
    ("spec-infeasible-idd.toml", "supply_current: idd_ua"),
    ("no-such-spec.toml", "cannot read"),
    ("spec-study-garbled.toml", "study[0]: temp = -40 must read"),
])
def test_bad_spec_fails_and_writes_nothing(tmp_path, spec_cases, case, words):
    done, out = run_size(tmp_path, spec_cases / case)
    assert done.returncode == 1, done.stdout + done.stderr
    assert words in done.stderr, done.stderr
    assert not out.exists()
    assert not any(out.parent.glob("*")) if out.parent.exists() else True


@pytest.mark.parametrize("case, edit, words", [
    ("limits-nokit.toml", lambda t: t.replace('kit = "sky130"', 'kit = "nokit"'), "kit 'nokit' is not on this machine"),
    ("limits-garbled.toml", lambda t: t[:t.index("[[corner]]") + 12], "garbled"),
    ("limits-no-corner.toml", lambda t: t.split("[[corner]]")[0], "no [[corner]]"),
    ("limits-no-cload.toml", lambda t: t.replace("cload = 2e-12, ", "", 1), "corner tt has no params.cload"),
    ("limits-no-unit.toml", lambda t: t.replace('unit = "MHz"\n', "", 1), "row unity_gain_freq: no unit"),
    ("limits-wrong-unit.toml", lambda t: t.replace('unit = "MHz"', 'unit = "kHz"', 1),
     "row unity_gain_freq: unit 'kHz' is not MHz"),
    ("limits-text-limit.toml", lambda t: t.replace("min = 60", 'min = "60 dB"', 1), "row dc_gain: min = '60 dB' is not a number"),
])
def test_bad_limits_fail_and_write_nothing(tmp_path, case, edit, words):
    done, out = run_size(tmp_path, limits=limits_case(tmp_path, case, edit))
    assert done.returncode == 1, done.stdout + done.stderr
    assert words in done.stderr, done.stderr
    assert not out.exists()


def test_missing_limits_file_fails(tmp_path):
    done, out = run_size(tmp_path, limits=tmp_path / "no-such.limits.toml")
    assert done.returncode == 1 and "cannot read" in done.stderr, done.stderr
    assert not out.exists()


def test_unknown_block_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bowgm", "size", "nosuchblock", "--out", str(tmp_path / "x.json")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no block named 'nosuchblock'" in done.stderr
    assert not (tmp_path / "x.json").exists()


def test_committed_spec_sizes_to_the_committed_sizing(tmp_path):
    done, out = run_size(tmp_path)
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text()) == json.loads((ROOT / "designs" / "ota" / "ota.sizing.json").read_text())


def test_weak_inversion_pair_gain_against_ngspice(tmp_path, spec_cases):
    """DR-5: gm/ID = 24 /V. The predicted gain is positive and within 3 dB of the loop bench on
    the schematic at tt, run with the project's own corner header."""
    done, out = run_size(tmp_path, spec_cases / "spec-gmid24.toml")
    assert done.returncode == 0, done.stderr
    sizing = json.loads(out.read_text())
    assert sizing["design"]["gm_id_pair"] == 24
    predicted = sizing["predicted"]["tt"]["gain_db"]
    assert predicted > 0
    pyhdl = os.environ.get("PYHDL", str(ROOT / ".venv-hdl" / "bin" / "python"))
    netlist = tmp_path / "ota.spice"
    subprocess.run([pyhdl, "netlist/build.py", "ota", str(out), str(netlist)], cwd=ROOT, check=True)
    limits = spice.load_limits(ROOT / "signoff" / "ota.limits.toml")
    body = f".include {netlist}\n" + (ROOT / "benches" / "ota" / "loop.sp").read_text().split("\n", 1)[1]
    got = spice.run(tmp_path / "loop", "loop at tt, gm/ID = 24 pair", spice.header(limits["kit"], spice.corner_of(limits, "tt")),
                    body, names=["gain_db"])
    assert abs(predicted - got["results"]["gain_db"]) <= 3.0, (predicted, got["results"]["gain_db"])


def test_crossover_against_complex_evaluation():
    """One dominant pole at 1 Hz (gain 1e7), P2 at -20 MHz, p3 at -80 MHz and a zero at -25 MHz
    (all in rad/s as 2 pi f): |T| = 1 at the crossover and 180 + arg T there, both against T
    evaluated as a complex number."""
    w = 2 * math.pi
    poles, zeros = [-1.0 * w, -20e6 * w, -80e6 * w], [-25e6 * w]
    wc, pm = twostage.crossover(1e7, poles, zeros)
    t = 1e7 * (1 - 1j * wc / zeros[0]) / np.prod([1 - 1j * wc / p for p in poles])
    assert abs(t) == pytest.approx(1.0, abs=1e-6)
    assert pm == pytest.approx(twostage.angle_check(1e7, poles, zeros, wc), abs=1e-6)
    # a right-half-plane zero lags instead of leading
    assert twostage.crossover(1e7, poles, [25e6 * w])[1] < pm - 5


def nodal_pm(gm1, cdg1, gm3, c_d1, gm5, r1, r2, c1, c2, cc, rz):
    """Second computation of the phase margin: the loop of the follower as a small-signal
    network solved at each frequency (no poles or zeros): the pair (gm1 - s cdg1 per half of
    the input on each side), the mirror's diode node d1 (gm3, C_d1), n1 (R1, C1), Rz in series
    with Cc to out (gm5, R2, C2), inn driven and inp grounded; A = -v(out)/v(inn), the
    crossover found on a fine logarithmic grid, PM = 180 + arg A unwrapped from low frequency."""
    def a(w):
        s = 1j * w
        g = gm1 - s * cdg1
        # unknowns d1, n1, x, out; rows: currents leaving each node, inputs on the right
        y = np.array([[gm3 + s * c_d1, 0, 0, 0],
                      [gm3, 1 / r1 + s * c1 + 1 / rz, -1 / rz, 0],
                      [0, -1 / rz, 1 / rz + s * cc, -s * cc],
                      [0, gm5, -s * cc, 1 / r2 + s * c2 + s * cc]])
        v = np.linalg.solve(y, np.array([-g / 2, g / 2, 0, 0]))
        return -v[3]
    ws = np.logspace(3, 10, 70001)
    vals = np.array([a(w) for w in ws])
    i = int(np.nonzero(np.abs(vals) < 1)[0][0])
    phase = np.unwrap(np.angle(vals[:i + 1]))
    return 180 + math.degrees(phase[-1]), ws[i]


def test_phase_margin_against_the_nodal_solution_and_c1():
    """The predicted phase margin (twostage.small_signal: the seeds' model as its transfer
    function, the mirror's pole and zero, the pair's zero, the crossover) at one point against
    the nodal solution of the same elements: within 1 deg, and the unity-gain crossover within
    1%. Doubling C1 (the n1 capacitance that the first sizer left out) moves both phase
    margins by more than 3 deg, so a factor of 2 in C1 shows."""
    def pt(gm, gds, cgg=0.0, cgd=0.0, cdd=0.0, cdg=1e-18):
        return {"gm": gm, "gds": gds, "cgg": cgg, "cgd": cgd, "cdd": cdd, "cdg": cdg}
    m1, m4 = pt(75e-6, 0.3e-6, cgg=200e-15, cgd=10e-15, cdd=20e-15, cdg=60e-15), pt(38e-6, 0.6e-6, cgg=40e-15, cgd=5e-15, cdd=15e-15)
    m5, m8 = pt(230e-6, 2.5e-6, cgg=150e-15, cgd=30e-15, cdd=60e-15), pt(150e-6, 2.0e-6, cdd=40e-15)
    cc, rz, cload = 0.92e-12, 14e3, 2e-12
    figs = {}
    for k in (1, 2):
        wire = 110e-15 if k == 1 else 110e-15 + (120e-15 + 20e-15 + 15e-15 + 110e-15)   # C1 doubled
        got = twostage.small_signal(m1, m1, m4, m5, m8, cc, rz, cload, wire, 120e-15, 20e-15)
        c1, c2, cce, cd1 = (got[k_] * 1e-15 for k_ in ("c1_ff", "c2_ff", "cc_eff_ff", "c_d1_ff"))
        r1, r2 = 1 / (m1["gds"] + m4["gds"]), 1 / (m5["gds"] + m8["gds"])
        hand, wc = nodal_pm(m1["gm"], m1["cdg"], m4["gm"], cd1, m5["gm"], r1, r2, c1, c2, cce, rz)
        assert got["pm_deg"] == pytest.approx(hand, abs=1.0), (k, got["pm_deg"], hand)
        assert got["ugf_mhz"] == pytest.approx(wc / (2 * math.pi) / 1e6, rel=0.01)
        figs[k] = (got["pm_deg"], hand)
    assert figs[1][0] - figs[2][0] > 3 and figs[1][1] - figs[2][1] > 3, figs


@pytest.mark.parametrize("order", [0, 1])
def test_search_keeps_the_cheaper_of_two_candidates(order):
    """Two candidates that meet every row, of unequal cost, in both orders: rank() puts the
    cheaper first; one that misses a row ranks after both, the smaller shortfall first."""
    cheap, dear = (30.0, 0.0, {"n": "cheap"}), (45.0, 0.0, {"n": "dear"})
    miss_a, miss_b = (math.inf, 0.2, {"n": "a"}), (math.inf, 0.1, {"n": "b"})
    cands = [cheap, dear, miss_a, miss_b] if order == 0 else [miss_b, miss_a, dear, cheap]
    got = [c[2]["n"] for c in sorted(cands, key=search.rank)]
    assert got == ["cheap", "dear", "b", "a"]


@pytest.mark.parametrize("order", [0, 1])
def test_quantised_choice_keeps_the_cheaper(order):
    """design() keeps the quantised sizing of least worst-corner idd, in both orders."""
    a, b = ("body a", {}, 31.0), ("body b", {}, 29.0)
    got = search.cheapest([a, b] if order == 0 else [b, a])
    assert got[0] == "body b"


@pytest.mark.parametrize("kind, pred, sim_, tol, ok", [
    ("db", 63.0, 60.0, 3.0, True), ("db", 60.0, 63.0, 3.0, True),
    ("db", 63.01, 60.0, 3.0, False), ("db", 60.0, 63.01, 3.0, False),
    ("rel", 1.299, 1.0, 0.30, True), ("rel", 0.701, 1.0, 0.30, True),
    ("rel", 1.301, 1.0, 0.30, False), ("rel", 0.699, 1.0, 0.30, False),
])
def test_proof_limits(kind, pred, sim_, tol, ok):
    assert proof.agrees(kind, pred, sim_, tol)[0] == ok


@pytest.mark.parametrize("kind, pred, sim_, tol", [
    ("db", None, 60.0, 3.0), ("rel", 1.0, None, 0.30),
    ("db", "63", 60.0, 3.0), ("rel", 1.0, "1.0", 0.30),
    ("db", math.nan, 60.0, 3.0), ("db", 60.0, math.nan, 3.0), ("rel", math.nan, 1.0, 0.30),
    ("rel", 1.0, math.nan, 0.30), ("rel", 1.0, math.inf, 0.30), ("rel", True, 1.0, 0.30),
    ("rel", 0.0, 0.0, 0.30), ("rel", 1.0, 0.0, 0.30),
    ("abs", 1.0, 1.0, 0.30), ("dB", 60.0, 60.0, 3.0), (None, 1.0, 1.0, 0.30),
    ("db", 60.0, 60.0, -3.0), ("rel", 1.0, 1.0, math.nan), ("rel", 1.0, 1.0, "0.3"),
])
def test_proof_garbled_input_fails(kind, pred, sim_, tol):
    """A garbled figure, limit or kind never agrees: agrees() raises ProofError."""
    with pytest.raises(proof.ProofError):
        proof.agrees(kind, pred, sim_, tol)


def test_proof_stops_on_a_garbled_simulation(tmp_path, monkeypatch):
    """A NaN from the benches stops run_proof with the figure's key; no row is written for it."""
    p = proof.paths("ota")
    for rel in (p["block"], p["sizing"], p["built"], p["limits"]):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text((ROOT / p["sizing"] if rel == p["built"] else ROOT / rel).read_text())
    (tmp_path / "build" / "ota" / "ota.spice").write_text("* stand-in: the benches are not run\n")
    (tmp_path / "tables").symlink_to(ROOT / "tables")
    monkeypatch.setattr(proof, "sim", lambda bench, corner, names, config, root, **_: {n: [math.nan] for n in names})
    with pytest.raises(proof.ProofError, match=r"proof:ota:gain_db:tt: simulated nan is not a finite number"):
        proof.run_proof("ota", tmp_path)


def row(key, ok):
    return {"key": key, "figure": key.split(":")[2], "corner": key.split(":")[3], "predicted": 1.0,
            "simulated": 2.0, "ok": ok, "text": "x"}


def test_proof_judgement():
    miss, fine = row("proof:ota:ugf_mhz:tt", False), row("proof:ota:gain_db:tt", True)
    lines, status = proof.judge([miss, fine], {})
    assert status == 1 and any(line.startswith("MISS proof:ota:ugf_mhz:tt") for line in lines)
    lines, status = proof.judge([miss, fine], {"proof:ota:ugf_mhz:tt": "..."})
    assert status == 0 and not any(line.startswith("MISS") for line in lines)
    lines, status = proof.judge([miss, fine], {"proof:ota:ugf_mhz:tt": "...", "proof:ota:gain_db:tt": "..."})
    assert status == 1 and any(line.startswith("AGREES proof:ota:gain_db:tt") for line in lines)
    lines, status = proof.judge([fine], {"proof:ota:noise:tt": "..."})
    assert status == 1 and any(line.startswith("UNKNOWN") for line in lines)


def test_study_corners_printed_not_judged():
    """The crossings (architecture 2.4): both CMIR bounds are in the sizing file's study
    section, at the study corners of designs/ota/spec.toml, with their distance to vlo and vhi."""
    sizing = json.loads((ROOT / "designs" / "ota" / "ota.sizing.json").read_text())
    assert set(sizing["study"]) == {"ss_cold", "ff_hot"}
    for name, p in sizing["study"].items():
        assert p["vdd_v"] == 1.62
        assert p["cmir_low_v"] < p["cmir_high_v"]
        assert p["vlo_above_low_v"] == pytest.approx(0.7 - p["cmir_low_v"], abs=2e-4)


@pytest.mark.parametrize("r7, k", [(3, 1), (3, 2), (4, 3), (1, 5), (3, 0.5), (8, 0.5), (2, 1.5)])
def test_finger_counts_fit_the_layout_rows(r7, k):
    """The quantised sizes fit the layout's rows (layout/place.py): M3 and M4 in one
    mirror-symmetric row (an even finger count), M6, M7, M8 in one row with at most one odd
    piece count, and the pair in fours."""
    sys.path.insert(0, str(ROOT / "layout"))
    from place import one_row_ok, piece_nf
    spec = size.read_spec(ROOT / "designs" / "ota" / "spec.toml", ota)
    tab = ota.Tables(ROOT / "tables", "tt")
    typ = {"name": "tt", "vdd": 1.8, "params": {"cload": 2e-12}}
    for s_amp in (1.1e-6, 3.7e-6, 9.3e-6):
        x = {"gm_id_pair": 20.0, "gm_id_out": 10.0, "gm_id_mirror": 16.0, "i8_over_i7": k, "i7_over_i6": r7,
             "l_pair": 2.0, "l_load": 1.0, "l_mirror": 2.0}
        dev = ota.devices_for(spec, x, {"s_amp": s_amp, "cc": 0.8e-12}, tab, typ)
        piece_nf({"M3": dev["M3"]["nf"], "M4": dev["M4"]["nf"]}, one_row_ok)
        piece_nf({n: dev[n]["nf"] for n in ("M6", "M7", "M8")}, one_row_ok)
        assert dev["M1"]["nf"] % 4 == 0
        # the ratios hold exactly: I8/I7 from M8/M7, and the zero-offset ratio M5/M4 = 2 I8/I7
        assert dev["M8"]["nf"] == pytest.approx(k * dev["M7"]["nf"]) and dev["M7"]["nf"] == r7 * dev["M6"]["nf"]
        assert dev["M5"]["nf"] == pytest.approx(2 * k * dev["M4"]["nf"])


@pytest.mark.parametrize("nfs, ok", [([1, 4, 12], True), ([1, 3, 3], False), ([2, 6, 6], True), ([3, 9, 27], False),
                                     ([2, 2], True), ([1, 1], False)])
def test_one_row_rule_against_the_layouts(nfs, ok):
    """search.one_row (the sizer's copy of the rule) agrees with layout/place.py's piece_nf
    on finger counts that fit one mirror-symmetric row and ones that do not."""
    sys.path.insert(0, str(ROOT / "layout"))
    from geom import LayoutError
    from place import one_row_ok, piece_nf
    assert search.one_row(nfs) == ok
    try:
        piece_nf({f"M{i}": n for i, n in enumerate(nfs)}, one_row_ok)
        fits = True
    except LayoutError:
        fits = False
    assert fits == ok


@pytest.mark.parametrize("simulated, values, want", [
    ("delay_ns[1]", [38.6, 34.1], 38.6), ("delay_ns[2]", [38.6, 34.1], 34.1), ("idd_ua", [20.3], 20.3),
    ("idd_ua", [20.3, 20.3], 20.3)])
def test_proof_takes_the_nth_printed_value(simulated, values, want):
    """The ramp bench prints delay_ns at vlo, then at vhi: the block names which one (nth)."""
    name = simulated.split("[")[0]
    assert proof.nth_value({name: values}, simulated, "k") == want


@pytest.mark.parametrize("simulated, values", [("delay_ns", [38.6, 34.1]), ("delay_ns[3]", [38.6, 34.1]),
                                               ("delay ns", [1.0])])
def test_proof_refuses_an_unclear_printed_value(simulated, values):
    """Two different values and no nth, an nth past the values printed, a garbled name: errors."""
    with pytest.raises(proof.ProofError):
        proof.nth_value({"delay_ns": values, "delay ns": values}, simulated, "k")
