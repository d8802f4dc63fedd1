"""The sizer study (bowgm.sizer_study): signoff's row lines, the pending judgement, the case
files and the report, on synthetic inputs and on a stand-in `signoff` that prints real
outputs of signoff sim (tests/fixtures/signoff-sim-*.txt)."""
import os
import subprocess
from pathlib import Path

import pytest

from bowgm import sizer_study as st

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / st.CASES


# ---------------------------------------------------------------- signoff's word on a run

FAKE = """#!/bin/sh
# stand-in for signoff sim CONFIG BENCH --schematic --corner C: prints $FAKE_OUT, writes
# $FAKE_LOG as the run's log when it is set, exits $FAKE_RC
stem=$(basename "$2" .toml)
if [ -n "$FAKE_LOG" ]; then
  mkdir -p "build/signoff/$stem.sim.$3/spec/$3/$6"
  cp "$FAKE_LOG" "build/signoff/$stem.sim.$3/spec/$3/$6/run.log"
fi
cat "$FAKE_OUT"
exit $FAKE_RC
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "signoff").write_text(FAKE)
    (bin_ / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    root = tmp_path / "root"
    root.mkdir()

    def run(out, rc, log=None):
        (tmp_path / "out.txt").write_text(out)
        monkeypatch.setenv("FAKE_OUT", str(tmp_path / "out.txt"))
        monkeypatch.setenv("FAKE_RC", str(rc))
        if log is None:
            monkeypatch.delenv("FAKE_LOG", raising=False)
        else:
            (tmp_path / "run.log").write_text(log)
            monkeypatch.setenv("FAKE_LOG", str(tmp_path / "run.log"))
        return st.sim_run("build/sizer-study/c/ota-c.toml", "supply", "tt", root)
    return run


def test_met_run(fake_signoff):
    got = fake_signoff((FIXTURES / "signoff-sim-met.txt").read_text(), 0, "idd_ua = 55.047\nipd_na = 0.6\n")
    assert got["status"] == {"supply_current": "met", "powerdown_current": "met"}
    assert got["figures"]["idd_ua"] == [55.047]


def test_missed_row_keeps_its_figure(fake_signoff):
    got = fake_signoff((FIXTURES / "signoff-sim-missed.txt").read_text(), 1, "idd_ua = 55.047\nipd_na = 0.60337\n")
    assert got["status"] == {"supply_current": "missed", "powerdown_current": "met"}
    assert got["figures"]["idd_ua"] == [55.047]


def test_run_without_figure_fails(fake_signoff):
    with pytest.raises(st.StudyError, match="no figure for supply_current"):
        fake_signoff((FIXTURES / "signoff-sim-failed.txt").read_text(), 1, "")


def test_met_run_without_log_fails(fake_signoff):
    with pytest.raises(st.StudyError, match="no log"):
        fake_signoff((FIXTURES / "signoff-sim-met.txt").read_text(), 0)


def test_garbled_log_fails(fake_signoff):
    with pytest.raises(st.StudyError, match="unparsed result line"):
        fake_signoff((FIXTURES / "signoff-sim-met.txt").read_text(), 0, "idd_ua = nan\n")


def test_signoff_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(st.StudyError, match="not on PATH"):
        st.sim_run("x.toml", "loop", "tt", tmp_path)


@pytest.mark.parametrize("text, words", [
    ("row dc_gain, met on the schematic: 70 dB\nrow dc_gain, missed on the schematic: 50 dB\n",
     "printed as met and missed"),
    ("row dc_gain; met\n", "unparsed row line"),
])
def test_row_lines_that_cannot_be_read_fail(text, words):
    with pytest.raises(st.StudyError, match=words):
        st.row_status(text)


# ---------------------------------------------------------------- refusals


REFUSAL = """size: no candidate of the search (384 tried) meets every row; the least missing one \
(gm_id_pair 20) has 2 rows not met:
  {a}
  {b}"""
GAIN = ("dc_gain: gain_db = 64.82 at ff_cold (also tt, ss_hot); limit min 60, margin 6 dB, so needs 66; "
        "moves with: longer l_pair")
PM = "phase_margin: pm_deg = 50.6 at ff_cold; limit min 55, margin 5 deg, so needs 60; moves with: a larger I8/I7"


@pytest.mark.parametrize("a, b", [(GAIN, PM), (PM, GAIN)])
def test_refusal_names_both_rows_in_its_order(a, b):
    got = st.refusal_rows(REFUSAL.format(a=a, b=b))
    assert [g["row"] for g in got] == [a.split(":")[0], b.split(":")[0]]
    gain = next(g for g in got if g["row"] == "dc_gain")
    assert (gain["predicted"], gain["corner"], gain["limit"], gain["need"]) == ("64.82", "ff_cold", "min 60", "66")


def test_refusal_line_not_read_fails():
    with pytest.raises(st.StudyError, match="unparsed row of a refusal"):
        st.refusal_rows(REFUSAL.format(a=GAIN, b="phase_margin: pm_deg = 50.6 somewhere"))


# ---------------------------------------------------------------- case files


def write(tmp_path, text, name="c.limits.toml"):
    p = tmp_path / name
    p.write_text(text)
    return p


GOOD = (CASES / "pm65-2pf-5mhz.limits.toml").read_text()


def test_case_reads():
    c = st.read_case(CASES / "pm65-2pf-5mhz.limits.toml")
    assert c["corners"] == ["tt", "ss_hot", "ff_cold"] and not c["infeasible"]
    assert [r["name"] for r in c["rows"]] == ["dc_gain", "unity_gain_freq", "phase_margin", "slew_rate",
                                              "enable_settle", "supply_current"]
    assert c["rows"][2] == {"name": "phase_margin", "figure": "loop.pm_deg", "bench": "loop", "kind": "min",
                            "limit": 65.0, "unit": "deg"}


@pytest.mark.parametrize("text, words", [
    (GOOD[: len(GOOD) // 2] + "\n[[spec\n", "garbled"),
    (GOOD.replace('unit = "deg"\n', ""), "row phase_margin: no unit"),
    (GOOD.replace('figure = "loop.pm_deg"', 'figure = "noise.vn_nv"'), "not one the study runs"),
    (GOOD.replace("min = 65", 'min = "65"'), "is not a number"),
    (GOOD.replace("min = 65", "min = 65\nmax = 90"), "one of min or max"),
    (GOOD.replace("[[corner]]", "[[nocorner]]"), r"no \[\[corner\]\]"),
])
def test_garbled_case_fails(tmp_path, text, words):
    with pytest.raises(st.StudyError, match=words):
        st.read_case(write(tmp_path, text))


def test_missing_case_fails(tmp_path):
    with pytest.raises(st.StudyError, match="cannot read"):
        st.read_case(tmp_path / "gone.limits.toml")
    with pytest.raises(st.StudyError, match="no case nocase"):
        st.case_files(ROOT, ["pm65-2pf-5mhz", "nocase"])


def test_the_cases_span_the_ranges():
    """At least eight cases and two infeasible ones; the limits span the issue's ranges."""
    cases = [st.read_case(p) for p in st.case_files(ROOT)]
    assert sum(not c["infeasible"] for c in cases) >= 8 and sum(c["infeasible"] for c in cases) >= 2
    import tomllib
    loads = {tomllib.loads(Path(c["path"] if Path(c["path"]).is_absolute() else ROOT / c["path"]).read_text())
             ["corner"][0]["params"]["cload"] for c in cases}
    assert min(loads) == pytest.approx(1e-12) and max(loads) == pytest.approx(5e-12)
    spans = {"unity_gain_freq": (1, 20), "supply_current": (10, 400), "dc_gain": (60, 78), "slew_rate": (1, 10),
             "phase_margin": (55, 65)}
    for row, (lo, hi) in spans.items():
        got = [r["limit"] for c in cases for r in c["rows"] if r["name"] == row]
        assert (min(got), max(got)) == (lo, hi), row
    assert all(not n.startswith(st.INFEASIBLE) for n in st.SHORT)
    st.case_files(ROOT, st.SHORT)


def test_signoff_validates_a_case_and_its_configuration(tmp_path):
    """signoff reads a case file and the configuration the study writes for it (0.6 s each)."""
    done = subprocess.run(["signoff", "validate", str(CASES / "slow-5pf-1mhz.limits.toml")], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    case = st.read_case(CASES / "slow-5pf-1mhz.limits.toml")
    case["path"] = "tests/cases/specs/slow-5pf-1mhz.limits.toml"
    cfg = tmp_path / "ota-slow.toml"
    cfg.write_text(st.config_text(case, "build/sizer-study/slow-5pf-1mhz/ota.spice"))
    done = subprocess.run(["signoff", "validate", str(cfg)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ---------------------------------------------------------------- worst, deviations, misses


@pytest.mark.parametrize("kind, values, want", [
    ("min", [(3.0, "tt"), (2.0, "ss_hot")], (2.0, "ss_hot")),
    ("min", [(2.0, "ss_hot"), (3.0, "tt")], (2.0, "ss_hot")),
    ("max", [(3.0, "tt"), (2.0, "ss_hot")], (3.0, "tt")),
    ("max", [(2.0, "ss_hot"), (3.0, "tt")], (3.0, "tt")),
    ("min", [(2.0, "tt"), (2.0, "ss_hot")], (2.0, "tt")),
    ("max", [(2.0, "tt"), (2.0, "ss_hot")], (2.0, "tt")),
])
def test_worst_in_both_orders(kind, values, want):
    assert st.worst(kind, values) == want


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deviation_in_both_orders(order):
    devs = [(0.10, "a", "tt"), (-0.30, "b", "ss_hot"), (0.20, "c", "ff_cold")][::order]
    assert st.worst_deviation(devs) == (-0.30, "b", "ss_hot")


@pytest.mark.parametrize("kind, p, s", [("rel", 1.0, 0.0), ("db", float("nan"), 1.0), ("rel", True, 1.0),
                                        ("abs", 1.0, 1.0)])
def test_garbled_deviation_fails(kind, p, s):
    with pytest.raises(st.StudyError):
        st.deviation(kind, p, s)


def rows():
    return [{"name": "phase_margin", "figure": "loop.pm_deg", "bench": "loop", "kind": "min", "limit": 55.0,
             "unit": "deg"},
            {"name": "slew_rate", "figure": "step.slew_vus", "bench": "step", "kind": "min", "limit": 3.0,
             "unit": "V/us"},
            {"name": "enable_settle", "figure": "enable.settle_us", "bench": "enable", "kind": "max", "limit": 2.0,
             "unit": "us"}]


def run(status, figures):
    return {"status": status, "figures": figures}


def sized(name="c", infeasible=False):
    """A synthetic sized case: phase margin missed at ss_hot only, slew met on both edges."""
    pred = {c: {"gain_db": 70.0, "ugf_mhz": 10.0, "pm_deg": pm, "slew_rise_vus": 5.0, "slew_fall_vus": fall,
                "idd_ua": 50.0} for c, pm, fall in (("tt", 62.0, 4.0), ("ss_hot", 60.0, 3.5))}
    sims = {}
    for c, pm, st_pm, fall in (("tt", 58.0, "met", 3.2), ("ss_hot", 50.0, "missed", 3.1)):
        sims[c] = {"loop": run({"phase_margin": st_pm}, {"gain_db": [71.0], "ugf_mhz": [9.0], "pm_deg": [pm]}),
                   "step": run({"slew_rate": "met"}, {"slew_vus": [4.5, fall], "slew_rise_vus": [4.5],
                                                      "slew_fall_vus": [fall]}),
                   "supply": run({}, {"idd_ua": [51.0]}),
                   "enable": run({"enable_settle": "met"}, {"settle_us": [0.4 if c == "tt" else 0.9]})}
    return {"name": name, "path": f"tests/cases/specs/{name}.limits.toml", "infeasible": infeasible,
            "corners": ["tt", "ss_hot"], "run_corners": ["tt", "ss_hot"], "rows": rows(), "refusal": None,
            "named": [], "predicted": pred, "sims": sims}


def refused(name="r", infeasible=False):
    text = REFUSAL.format(a=GAIN, b=PM)
    return {"name": name, "path": f"tests/cases/specs/{name}.limits.toml", "infeasible": infeasible,
            "corners": ["tt"], "run_corners": ["tt"], "rows": rows(), "refusal": text,
            "named": st.refusal_rows(text), "predicted": None, "sims": {}}


def test_table_rows_worst_corner_and_status():
    t = {r["row"]: r for r in st.table_rows(sized())}
    assert t["phase_margin"]["predicted"] == (60.0, "ss_hot") and t["phase_margin"]["simulated"] == (50.0, "ss_hot")
    assert t["phase_margin"]["missed"] == ["ss_hot"]
    assert t["slew_rate"]["predicted"] == (3.5, "ss_hot") and t["slew_rate"]["simulated"] == (3.1, "ss_hot")
    assert t["enable_settle"]["predicted"] is None and t["enable_settle"]["simulated"] == (0.9, "ss_hot")
    assert t["enable_settle"]["missed"] == []


def test_row_without_signoff_status_fails():
    rec = sized()
    del rec["sims"]["ss_hot"]["loop"]["status"]["phase_margin"]
    with pytest.raises(st.StudyError, match="no status for row phase_margin"):
        st.table_rows(rec)


def test_misses_of_each_kind():
    m = st.misses_of(sized())
    assert list(m) == ["bowgm:sizer-study:c:phase_margin"]
    assert "simulated 50 deg (ss_hot)" in m["bowgm:sizer-study:c:phase_margin"]
    assert "predicted 60 deg (ss_hot)" in m["bowgm:sizer-study:c:phase_margin"]
    assert list(st.misses_of(refused())) == ["bowgm:sizer-study:r:refused"]
    assert "dc_gain gain_db predicted 64.82" in st.misses_of(refused())["bowgm:sizer-study:r:refused"]
    assert st.misses_of(refused(infeasible=True)) == {}
    assert list(st.misses_of(sized("x", infeasible=True))) == ["bowgm:sizer-study:x:sized",
                                                               "bowgm:sizer-study:x:phase_margin"]


# ---------------------------------------------------------------- pending judgement


def listed(*keys):
    return {k: f"{k}  reason" for k in keys}


def test_unlisted_miss_fails():
    recs = [sized()]
    lines, status = st.judge(recs, st.misses_of(recs[0]), listed())
    assert status == 1 and any(line.startswith("MISS bowgm:sizer-study:c:phase_margin") for line in lines)


def test_listed_miss_passes():
    recs = [sized()]
    lines, status = st.judge(recs, st.misses_of(recs[0]), listed("bowgm:sizer-study:c:phase_margin"))
    assert status == 0 and any(line.startswith("listed bowgm:sizer-study:c:phase_margin") for line in lines)


@pytest.mark.parametrize("key, words", [
    ("bowgm:sizer-study:c:slew_rate", "HOLDS"),
    ("bowgm:sizer-study:c:refused", "HOLDS"),
    ("bowgm:sizer-study:c:no_row", "UNKNOWN"),
    ("bowgm:sizer-study:nocase:slew_rate", "UNKNOWN"),
])
def test_listed_row_that_holds_or_names_nothing_fails(key, words):
    recs = [sized()]
    lines, status = st.judge(recs, st.misses_of(recs[0]), listed("bowgm:sizer-study:c:phase_margin", key))
    assert status == 1 and any(line.startswith(f"{words} {key}") for line in lines)


def test_short_form_does_not_judge_what_it_did_not_run():
    """tt only: a listed row that holds at tt, and a listed row of a case not run, are printed."""
    rec = sized()
    rec["run_corners"] = ["tt"]
    for c in ("ss_hot",):
        del rec["sims"][c], rec["predicted"][c]
    lines, status = st.judge([rec], st.misses_of(rec),
                             listed("bowgm:sizer-study:c:phase_margin", "bowgm:sizer-study:slow-5pf-1mhz:dc_gain"),
                             short=True)
    assert status == 0
    assert "holds at tt: bowgm:sizer-study:c:phase_margin (the short form runs tt only: not judged)" in lines
    assert "not run in the short form: bowgm:sizer-study:slow-5pf-1mhz:dc_gain" in lines
    lines, status = st.judge([rec], {}, listed("bowgm:sizer-study:c:refused"), short=True)
    assert status == 1


# ---------------------------------------------------------------- report


def test_report_on_synthetic_cases(tmp_path):
    recs = [sized("a"), refused("b"), refused("infeasible-c", infeasible=True)]
    tables = {"a": st.table_rows(recs[0])}
    path = tmp_path / "r.md"
    st.write_report(recs, tables, st.deviations(recs), "Made by `x` on commit 1234567.", path)
    text = path.read_text()
    assert text.startswith("<!-- generated by bowgm sizer-study")
    assert "Made by `x` on commit 1234567." in text
    assert "3 cases: 1 sized, 2 refused (1 of them infeasible by design)" in text
    assert "| a | phase_margin | min 55 deg | 60 deg (ss_hot) | 50 deg (ss_hot) | missed at ss_hot |" in text
    assert "| a | enable_settle | max 2 us | no prediction | 0.9 us (ss_hot) | met |" in text
    # pm: predicted 60 against 50 at ss_hot is the larger deviation (+10 deg)
    assert "| pm_deg | +10.00 deg | a | ss_hot | 2 |" in text
    assert "| slew_fall_vus | +25.0% | a | tt | 2 |" in text
    assert "### infeasible-c (infeasible by design)" in text
    assert "Rows named: dc_gain (gain_db 64.82 at ff_cold, limit min 60, needs 66 with the margin)" in text
    assert "`bowgm:sizer-study:b:refused`" in text and "bowgm:sizer-study:infeasible-c" not in text
