"""The Verilog-A model views/ota.va side by side with the transistors at tt (architecture 5.8;
design review R2-2).

The transistors are the extracted layout: the netlist that `signoff sim signoff/ota.toml loop
--corner tt` (no --schematic) extracts with Magic, as `signoff run` simulates it, and that the
model's parameters were fitted to (build/ota/ota.gds must exist: `make layout`). The committed
views/ota.va is compiled with openvaf in tmp_path. Model and transistors run the same decks
(benches/ota/loop.sp, step.sp, model_enable.sp, model_swing.sp) through bowgm.spice.run, each run in
its own folder with a one-thread .spiceinit; the transistors under the tt header that
bowgm.spice composes from signoff/ota.limits.toml, the model under the same header less the
kit's model files. A first check holds these own transistor runs to signoff sim's figures.

Tolerances, model against transistors, and why. The figures quoted are those this test
prints with -s (`PYHDL=... python -m pytest -q -s tests/test_views_model.py`, after `make
netlist layout`) on commit f86fe8e, a clean tree: transistors at tt 67.98 deg, 6.466 and
5.738 V/us, settle 0.33 us, power-down output 1.2 uV; the model 0.0003 dB (gain), 0.024%
(UGF), 0.08 deg, 0.005% (each slew edge) and 6.1% (settle) from them.
- gain_db within 1 dB (architecture 5.8): 1 dB is 12% of a gain of some 4700, and moves the
  follower's closed-loop gain error (1/A, 0.02%) by under 0.003%.
- ugf_mhz within 10% (architecture 5.8): the closed-loop bandwidth and the linear settling
  time scale with the UGF, so a system run with the model keeps its settling within 10%.
- slew_rise_vus and slew_fall_vus within 10% each (architecture 5.8): the transistors' edges
  differ (6.466 against 5.738 V/us at tt: I7/Cc rising, the output stage's I8 share falling,
  Operational Amplifier, section IV), so each edge is held to its own figure.
- pm_deg within 5 degrees (review R2-2): the transistors' 67.98 degrees stand 13 above the
  limit of 55; a model within 5 keeps 8 of those 13 in any stability judgement made with it
  (phase margin = Arg L(j w0dB), Operational Amplifier, section III).
- model_enable.vpd_v within 50 mV (review R2-2): the power-down output is pulled to vss
  (architecture 2.3); the transistors sit within microvolts of 0 V, a model that ignores en
  stays at vcm, 0.9 V, eighteen times the tolerance. 50 mV is under 3% of the supply, what a
  comparator after the OTA could tell from vss.
- model_enable.settle_us within 25% (review R2-2): the model lumps the bias start-up into one
  wake-up delay fitted on benches/ota/enable.sp (wake from t = 0); this run wakes after a power-down
  that followed an enabled state, where the transistors' Cc and bias gates start from the
  pulls' state, not from an operating point. 25% of the transistors' 0.33 us is 83 ns, about
  the slew time over 0.5 V at the edges' 6.466 and 5.738 V/us (77 and 87 ns); a model that
  ignores en gives 0 us, outside. A model 25% long still lies far inside the 2 us limit.
- model_swing.vout_high_v and vout_low_v within 50 mV each (review R2-2): the open-loop
  output resting on its limits; 50 mV is under 3% of the supply, and an unlimited model rests
  hundreds of volts away.

A model that ignores en must fail: tests/faults/model_ignores_enable.patch, a deliberate test
bug applied by this test to a copy of views/ota.va in tmp_path (never a switch in the product),
makes the enable factor 1. In the run above it passed gain, UGF, phase margin and slew, as
review R2-2 says, and failed the power-down voltage (0.9 V) and the settle time (0 us).
"""
import shutil
import subprocess
from pathlib import Path

import pytest

from bowgm import views
from bowgm.compare import within_db, within_rel
from bowgm.sim import sim

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "views" / "ota.va"
NO_ENABLE = ROOT / "tests" / "faults" / "model_ignores_enable.patch"


def planted_copy(patch, work):
    """views/ota.va copied into WORK/views/ and PATCH applied there: the copy's text. A patch
    that does not apply fails (the model was regenerated: remake the patch)."""
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch}: its first line must say so"
    (work / "views").mkdir(parents=True)
    shutil.copy(VA, work / "views" / "ota.va")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(work), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply to views/ota.va: {done.stdout}{done.stderr}"
    return (work / "views" / "ota.va").read_text()


@pytest.fixture(scope="module")
def transistors(tmp_path_factory):
    if not (ROOT / "build" / "ota" / "ota.gds").is_file():
        pytest.fail("build/ota/ota.gds is missing: run `make netlist layout` first")
    work = tmp_path_factory.mktemp("transistors")
    signed = sim("loop", "tt", ["gain_db", "ugf_mhz", "pm_deg"], schematic=False, root=ROOT)
    cell = views.extracted_copy(ROOT, work / "ota.extracted.spice")
    figs = views.run_benches(lambda deck, folder, names: views.run_transistors(deck, cell, folder, names), work)
    return {"signoff": signed, "own": figs}


def model_figures(va_text, work):
    osdi = views.compile_va_text(va_text, Path(work) / "va")
    return views.run_benches(lambda deck, folder, names: views.run_model(deck, osdi, folder, names), work)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_figures(VA.read_text(), tmp_path_factory.mktemp("model"))


def test_own_transistor_runs_reproduce_signoff_sim(transistors):
    """The comparison's transistor runs equal signoff's own (same netlist, same corner)."""
    own, signed = transistors["own"], transistors["signoff"]
    ok, text = within_db(own["loop.gain_db"], signed["gain_db"], 0.01, "own loop gain_db against signoff sim")
    assert ok, text
    ok, text = within_rel(own["loop.ugf_mhz"], signed["ugf_mhz"], 0.001, "own loop ugf_mhz against signoff sim")
    assert ok, text
    assert abs(own["loop.pm_deg"] - signed["pm_deg"]) <= 0.01, (own["loop.pm_deg"], signed["pm_deg"])


def test_model_header_says_it_is_generated():
    head = VA.read_text().splitlines()[:3]
    assert any("Generated by python -m bowgm views" in line for line in head)


def test_model_against_transistors(model, transistors):
    results = views.compare(model, transistors["own"])
    for _, text in results:
        print(text)
    misses = [text for ok, text in results if not ok]
    assert not misses, "\n".join(misses)


def test_both_wake_and_settle_to_vcm(model, transistors):
    """The settle time counts in both (reached vcm/2, final within 1% of v(inp)), and both
    sit at vcm before en falls."""
    for figs in (model, transistors["own"]):
        assert figs["model_enable.reached"] == 1 and figs["model_enable.final_ok"] == 1
        assert abs(figs["model_enable.von_v"] - 0.9) < 0.01


def test_model_that_ignores_enable_fails(transistors, tmp_path):
    text = planted_copy(NO_ENABLE, tmp_path / "copy")
    assert text != VA.read_text()
    planted = model_figures(text, tmp_path / "run")
    compared = views.compare(planted, transistors["own"])
    for _, line in compared:
        print("planted:", line)
    results = {t.split(" ", 1)[0]: ok for ok, t in compared}
    failed = sorted(name for name, ok in results.items() if not ok)
    assert failed == ["model_enable.settle_us", "model_enable.vpd_v"], failed


def test_two_poles_closed_form():
    """|A(j ugf)| = 1 and the phase margin, from the closed form of bowgm.views.two_poles."""
    import cmath
    import math
    a0, ugf, pm = 4735.0, 11.11e6, 75.24
    fp1, fp2 = views.two_poles(a0, ugf, pm)
    a = a0 / ((1 + 1j * ugf / fp1) * (1 + 1j * ugf / fp2))
    assert abs(a) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(a)) == pytest.approx(pm, abs=1e-9)
    with pytest.raises(views.ViewError):
        views.two_poles(a0, ugf, -10.0)
