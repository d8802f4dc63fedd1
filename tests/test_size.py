"""The sizer (bowgm size), its phase estimate, and the proof's judgement (bowgm proof).

Sizer errors (architecture 5.3, design review DR-6): a missing, garbled or unit-less spec, an
unknown key or section, a negative value and an infeasible target each exit 1 with a message naming the
key or the binding constraint, and write no output. DR-5: a pair at gm/ID = 24 /V (weak
inversion, VGS - Vt < 0) sizes with a positive predicted gain within 3 dB of ngspice at tt.
"""
import cmath
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bowgm import proof, size, spice
from bowgm.sim import parse_results, require

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_size(tmp_path, spec):
    out = tmp_path / "out" / "ota.sizing.json"
    done = subprocess.run([sys.executable, "-m", "bowgm", "size", str(out), str(spec)], cwd=ROOT,
                          capture_output=True, text=True)
    return done, out


@pytest.mark.parametrize("case, words", [
    ("spec-unitless.toml", "'choices.gm_id_pair' = 20 has no unit"),
    ("spec-negative.toml", "'choices.l_pair' = '-2 um' is negative"),
    ("spec-unknown-key.toml", "unknown key 'choices.rz_kohm'"),
    ("spec-unknown-section.toml", "unknown key 'serach'"),
    ("spec-garbled.toml", "garbled"),
    ("spec-infeasible-idd.toml", "supply_current:"),
    ("no-such-spec.toml", "cannot read"),
    ("spec-study-garbled.toml", "study[0]: temp = -40 must read"),
])
def test_bad_spec_fails_and_writes_nothing(tmp_path, case, words):
    done, out = run_size(tmp_path, CASES / case)
    assert done.returncode == 1, done.stdout + done.stderr
    assert words in done.stderr, done.stderr
    assert not out.exists()
    assert not any(out.parent.glob("*")) if out.parent.exists() else True


def test_search_section_is_read_by_make_char_not_by_the_sizer(tmp_path):
    """specs/ota.toml's [search] (the lengths of make char) is accepted and changes nothing:
    the spec without it reads the same."""
    text = (ROOT / "specs" / "ota.toml").read_text()
    assert "\n[search]\n" in text
    head, rest = text.split("\n[search]\n")
    without = tmp_path / "spec-without-search.toml"
    without.write_text(head + "\n" + rest[rest.index("\n[switches]"):])
    assert size.read_spec(without) == size.read_spec(ROOT / "specs" / "ota.toml")


def test_committed_spec_sizes_to_the_committed_sizing(tmp_path):
    done, out = run_size(tmp_path, ROOT / "specs" / "ota.toml")
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text()) == json.loads((ROOT / "designs" / "ota" / "ota.sizing.json").read_text())


def test_weak_inversion_pair_gain_against_ngspice(tmp_path):
    """DR-5: gm/ID = 24 /V. The predicted gain is positive and within 3 dB of the loop bench on
    the schematic at tt, run with the project's own corner header."""
    done, out = run_size(tmp_path, CASES / "spec-gmid24.toml")
    assert done.returncode == 0, done.stderr
    sizing = json.loads(out.read_text())
    predicted = sizing["predicted"]["tt"]["gain_db"]
    assert predicted > 0
    pyhdl = os.environ.get("PYHDL", str(ROOT / ".venv-hdl" / "bin" / "python"))
    netlist = tmp_path / "ota.spice"
    subprocess.run([pyhdl, "netlist/ota.py", str(out), str(netlist)], cwd=ROOT, check=True)
    limits = spice.load_limits(ROOT / "signoff" / "ota.limits.toml")
    body = f".include {netlist}\n" + (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    got = spice.run(tmp_path / "loop", "loop at tt, gm/ID = 24 pair", spice.header(limits["kit"], spice.corner_of(limits, "tt")),
                    body, names=["gain_db"])
    assert abs(predicted - got["results"]["gain_db"]) <= 3.0, (predicted, got["results"]["gain_db"])


def test_phase_margin_against_complex_evaluation():
    """One dominant pole at 1 Hz (gain 1e5), P2 at -20 MHz, p3 at -80 MHz and a zero at -25 MHz:
    180 + arg T at 10 MHz from the helper against T evaluated as a complex number."""
    f = 10e6
    t = 1e5 / (1 + 1j * f / 1.0) * (1 + 1j * f / 25e6) / ((1 + 1j * f / 20e6) * (1 + 1j * f / 80e6))
    exact = 180 + math.degrees(cmath.phase(t))
    assert size.phase_margin_deg(f, [-20e6, -80e6], [-25e6]) == pytest.approx(exact, abs=1e-3)
    # a right-half-plane zero lags instead of leading
    assert size.phase_margin_deg(f, [-20e6], [25e6]) < size.phase_margin_deg(f, [-20e6], [-25e6])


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
    for rel in (proof.SIZING, proof.BUILT, proof.LIMITS):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text((ROOT / proof.SIZING if rel == proof.BUILT else ROOT / rel).read_text())
    (tmp_path / "build" / "ota" / "ota.spice").write_text("* stand-in: the benches are not run\n")
    (tmp_path / "tables").symlink_to(ROOT / "tables")
    monkeypatch.setattr(proof, "sim", lambda bench, corner, names, root: {n: math.nan for n in names})
    with pytest.raises(proof.ProofError, match=r"proof:ota:gain_db:tt: simulated nan is not a finite number"):
        proof.run_proof(tmp_path)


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
    section, at the study corners of specs/ota.toml, with their distance to vlo and vhi."""
    sizing = json.loads((ROOT / "designs" / "ota" / "ota.sizing.json").read_text())
    assert set(sizing["study"]) == {"ss_cold", "ff_hot"}
    for name, p in sizing["study"].items():
        assert p["vdd_v"] == 1.62
        assert p["cmir_low_v"] < p["cmir_high_v"]
        assert p["vlo_above_low_v"] == pytest.approx(0.7 - p["cmir_low_v"], abs=2e-4)
