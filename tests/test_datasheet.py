"""The datasheet's reading of the signoff run (bowgm.datasheet): a missing or garbled run
fails naming the file; the table's columns are the corners of the limits file, each corner's
figures under its column, both slew edges in the order printed; a row without a figure at one
corner fails naming the row and the corner; the run's stamp must be that run's, and the run's
inputs must be the stamped commit's files."""
import hashlib
import json
import tomllib
from pathlib import Path

import pytest

from bowgm import datasheet

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
HEADER = "row,where,value,unit,netlist\n"


def full_values(limits, skip=None):
    """values.csv text with a figure for every row at every corner of LIMITS (one sample row
    and one area row as signoff writes them), less the (row, corner) SKIP."""
    lines = [HEADER.strip()]
    for i, spec in enumerate(limits["spec"]):
        if spec.get("samples"):
            lines.append(f'{spec["name"]},"tt, sigma of 30 samples",1.69,{spec["unit"]},layout')
            continue
        if spec["figure"].endswith(".area_um2"):
            lines.append(f'{spec["name"]},the bounding box of ota,4083.86,{spec["unit"]},layout')
            continue
        for j, c in enumerate(limits["corner"]):
            if (spec["name"], c["name"]) != skip:
                lines.append(f'{spec["name"]},{c["name"]},{10 + i + j / 10},{spec["unit"]},layout')
    return "\n".join(lines) + "\n"


def write_run(tmp_path, values_text):
    d = tmp_path / "build" / "signoff" / "ota" / "spec"
    d.mkdir(parents=True)
    (d.parent / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    (d / "values.csv").write_text(values_text)
    return d.parent


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.read_run("ota")


@pytest.mark.parametrize("text, words", [
    (HEADER + "dc_gain,tt,abc,dB,layout\n", "garbled row at line 2"),
    (HEADER + "dc_gain,tt,73.4,dB\n", "garbled row at line 2"),
    (HEADER + "dc_gain,tt,73.4,dB,layout,extra\n", "garbled row at line 2"),
    (HEADER + "dc_gain,tt,nan,dB,layout\n", "garbled row at line 2"),
    ("row,where,value\ndc_gain,tt,73.4\n", "garbled header"),
    ("", "garbled header"),
    (HEADER, "no figures"),
])
def test_garbled_values_fail(tmp_path, monkeypatch, text, words):
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError, match=f"values.csv: {words}"):
        datasheet.read_run("ota")


def test_garbled_report_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    run = write_run(tmp_path, full_values(LIMITS))
    (run / "report.json").write_text('{"verdict": "PA')
    with pytest.raises(datasheet.DatasheetError, match="report.json: garbled"):
        datasheet.read_run("ota")


def test_full_values_read_and_tabled(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path, full_values(LIMITS))
    _, rows = datasheet.read_run("ota")
    lines = datasheet.table(LIMITS, rows, "ota")
    assert lines[0] == "| row | figure | limit | unit | tt | ss_hot | ff_cold | kind |"
    assert len(lines) == 2 + len(LIMITS["spec"])


@pytest.mark.parametrize("row, corner", [("dc_gain", "ff_cold"), ("phase_margin", "tt"),
                                         ("powerdown_current", "ss_hot")])
def test_values_missing_one_corners_figure_fail_naming_row_and_corner(tmp_path, monkeypatch, row, corner):
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path, full_values(LIMITS, skip=(row, corner)))
    _, rows = datasheet.read_run("ota")
    with pytest.raises(datasheet.DatasheetError, match=f"no figure for row {row} at corner {corner}"):
        datasheet.table(LIMITS, rows, "ota")


def test_a_sample_row_without_figure_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = "\n".join(line for line in full_values(LIMITS).splitlines() if not line.startswith("offset_sigma,"))
    write_run(tmp_path, text + "\n")
    _, rows = datasheet.read_run("ota")
    with pytest.raises(datasheet.DatasheetError, match="no figure for row offset_sigma"):
        datasheet.table(LIMITS, rows, "ota")


def test_a_figure_at_no_corner_of_the_limits_fails():
    rows = {"dc_gain": [("tt", 73.0, "dB", "layout"), ("ss_hot", 72.0, "dB", "layout"),
                        ("ff_cold", 73.0, "dB", "layout"), ("ff_cold cload=3e-12", 73.0, "dB", "layout")]}
    limits = dict(LIMITS, spec=[LIMITS["spec"][0]])
    with pytest.raises(datasheet.DatasheetError, match="row dc_gain has a figure at 'ff_cold cload=3e-12'"):
        datasheet.table(limits, rows, "ota")


def test_columns_are_the_corners_of_the_limits_file():
    """A limits file with other corner names: those names are the columns, in its order."""
    limits = {"corner": [{"name": "typical"}, {"name": "fast_cold"}, {"name": "slow_hot"}, {"name": "slow_cold"}],
              "spec": [{"name": "dc_gain", "figure": "loop.gain_db", "min": 60, "unit": "dB"}]}
    rows = {"dc_gain": [("slow_cold", 70.5, "dB", "layout"), ("typical", 73.0, "dB", "layout"),
                        ("slow_hot", 71.0, "dB", "layout"), ("fast_cold", 72.0, "dB", "layout")]}
    lines = datasheet.table(limits, rows, "ota")
    assert lines[0] == "| row | figure | limit | unit | typical | fast_cold | slow_hot | slow_cold | kind |"
    assert lines[1].count("---") == 9
    assert lines[2] == "| dc_gain | loop.gain_db | min 60 | dB | 73 | 72 | 71 | 70.5 | binding |"
    # tt, ss_hot, ff_cold are no columns of that file: a figure at tt is at no corner
    with pytest.raises(datasheet.DatasheetError, match="'tt', no corner"):
        datasheet.table(limits, {"dc_gain": rows["dc_gain"] + [("tt", 73.0, "dB", "layout")]}, "ota")


def test_a_row_with_its_own_corners_prints_not_run_elsewhere():
    limits = {"corner": [{"name": "tt"}, {"name": "ss_hot"}],
              "spec": [{"name": "x", "figure": "b.x", "max": 1, "unit": "V", "corners": ["tt"]}]}
    lines = datasheet.table(limits, {"x": [("tt", 0.5, "V", "layout")]}, "ota")
    assert lines[2] == "| x | b.x | max 1 | V | 0.5 | not run | binding |"


def test_table_columns_and_edges():
    rows = {}
    for where, v, unit, net in [("tt", 6.5, "V/us", "layout"), ("tt", 5.8, "V/us", "layout"),
                                ("ss_hot", 4.4, "V/us", "layout"), ("ff_cold", 9.7, "V/us", "layout")]:
        rows.setdefault("slew_rate", []).append((where, v, unit, net))
    rows["dc_gain"] = [("ff_cold", 73.0, "dB", "layout"), ("tt", 72.0, "dB", "layout"), ("ss_hot", 71.0, "dB", "layout")]
    limits = dict(LIMITS, spec=[s for s in LIMITS["spec"] if s["name"] in rows])
    lines = datasheet.table(limits, rows, "ota")
    slew = next(line for line in lines if line.startswith("| slew_rate "))
    assert "| 6.5 / 5.8 | 4.4 | 9.7 |" in slew
    gain = next(line for line in lines if line.startswith("| dc_gain "))
    assert "| 72 | 71 | 73 |" in gain


# ---- the run's stamp ------------------------------------------------------------------

def write_stamp(run, sha=None):
    state = {"commit": "abc1234", "changed": []}
    sha = sha or hashlib.sha256((run / "report.json").read_bytes()).hexdigest()
    (run / "stamp.json").write_text(json.dumps({"command": "signoff run signoff/ota.toml", "before": state,
                                                "after": state, "report_sha256": sha}))


def test_a_run_without_stamp_fails(tmp_path):
    run = write_run(tmp_path, full_values(LIMITS))
    with pytest.raises(datasheet.DatasheetError, match="stamp.json is missing"):
        datasheet.read_stamp(run / "report.json", run / "stamp.json")


def test_a_stamp_of_another_run_fails(tmp_path):
    run = write_run(tmp_path, full_values(LIMITS))
    write_stamp(run, sha="0" * 64)
    with pytest.raises(datasheet.DatasheetError, match="names another run"):
        datasheet.read_stamp(run / "report.json", run / "stamp.json")


def test_a_garbled_stamp_fails(tmp_path):
    run = write_run(tmp_path, full_values(LIMITS))
    (run / "stamp.json").write_text('{"command": "x", "before": {"commit": "a"}}')
    with pytest.raises(datasheet.DatasheetError, match="stamp.json: garbled"):
        datasheet.read_stamp(run / "report.json", run / "stamp.json")


def test_the_stamp_of_this_run_is_read(tmp_path):
    run = write_run(tmp_path, full_values(LIMITS))
    write_stamp(run)
    assert datasheet.read_stamp(run / "report.json", run / "stamp.json")["before"]["commit"] == "abc1234"


FILES = {"benches/ota/loop.sp": b"* loop\n", "views/ota.va": b"// ota\n"}


def blob(commit, path):
    assert commit == "abc1234"
    return FILES.get(path)


def sha(data):
    return hashlib.sha256(data).hexdigest()


def test_inputs_equal_to_the_commit_pass_and_untracked_ones_are_left_out():
    inputs = {"benches/ota/loop.sp": sha(b"* loop\n"), "views/ota.va": sha(b"// ota\n"), "build/ota/ota.gds": sha(b"gds")}
    assert datasheet.check_inputs(inputs, "abc1234", set(), blob) == ["benches/ota/loop.sp", "views/ota.va"]


def test_an_input_that_differs_from_the_commit_fails_naming_it():
    inputs = {"benches/ota/loop.sp": sha(b"* loop\n"), "views/ota.va": sha(b"// ota, changed\n")}
    with pytest.raises(datasheet.DatasheetError, match="views/ota.va is not commit abc1234's"):
        datasheet.check_inputs(inputs, "abc1234", set(), blob)
    # listed as changed by the stamp, it is not compared (the stamp says the tree was changed)
    assert datasheet.check_inputs(inputs, "abc1234", {"views/ota.va"}, blob) == ["benches/ota/loop.sp"]


# ---- make beyond's report -------------------------------------------------------------

def test_a_missing_beyond_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run `make beyond` first"):
        datasheet.beyond_section(tmp_path / "beyond-ota.md")


def test_beyond_report_without_its_run_fails(tmp_path):
    p = tmp_path / "beyond-ota.md"
    p.write_text("<!-- generated by make beyond (python -m bowgm beyond); do not edit -->\n# Beyond\n\n| a |\n")
    with pytest.raises(datasheet.DatasheetError, match="no line naming its run"):
        datasheet.beyond_section(p)


def test_beyond_report_goes_one_level_down():
    lines = datasheet.beyond_section(ROOT / "doc" / "reports" / "beyond-ota.md")
    assert not any(line.startswith("# ") or line.startswith("## ") for line in lines)
    assert any(line.startswith("### ") for line in lines)
    assert lines[0].strip(), "blank lines at the head of the section are dropped"
