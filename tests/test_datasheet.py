# ==============================================================================
# test_datasheet.py   the datasheet writer's text and checks
# ==============================================================================
"""The datasheet's reading of the signoff run (bowgm.datasheet): a missing or garbled run
fails naming the file; the table's columns are the corners of the limits file, each corner's
figures under its column, both slew edges in the order printed; a row without a figure at one
corner fails naming the row and the corner (the OTA's and the comparator's rows); the run's
stamp must be that run's, and the run's inputs must be the stamped commit's files. The
blocks' [datasheet] tables (load_sheet) and the text: the OTA's is the text of the writer
before the blocks named their plots (tests/cases/datasheet-ota.md); the comparator's copies
the proof's table and says where its plot repeats the signoff run."""
import hashlib
import json
import tomllib
from pathlib import Path

import pytest

from bowgm import datasheet
from bowgm.designs import load_block
from bowgm.sim import read_values

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
CMP_LIMITS = tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())
HEADER = "row,where,value,unit,netlist\n"


def full_values(limits, skip=None, cell="ota"):
    """values.csv text with a figure for every row at every corner of LIMITS (one sample row
    and one area row as signoff writes them), less the (row, corner) SKIP."""
    lines = [HEADER.strip()]
    for i, spec in enumerate(limits["spec"]):
        if spec.get("samples"):
            lines.append(f'{spec["name"]},"tt, sigma of 30 samples",1.69,{spec["unit"]},layout')
            continue
        if spec["figure"].endswith(".area_um2"):
            lines.append(f'{spec["name"]},the bounding box of {cell},4083.86,{spec["unit"]},layout')
            continue
        for j, c in enumerate(limits["corner"]):
            if (spec["name"], c["name"]) != skip:
                lines.append(f'{spec["name"]},{c["name"]},{10 + i + j / 10},{spec["unit"]},layout')
    return "\n".join(lines) + "\n"


def write_run(tmp_path, values_text, name="ota"):
    d = tmp_path / "build" / "signoff" / name / "spec"
    d.mkdir(parents=True, exist_ok=True)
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


@pytest.mark.parametrize("row, corner", [("ramp_delay", "ss_hot"), ("supply_current", "ff_cold"),
                                         ("single_transition", "tt"), ("powerdown_current", "ff_cold")])
def test_comparator_values_missing_one_corners_figure_fail_naming_row_and_corner(tmp_path, monkeypatch, row, corner):
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path, full_values(CMP_LIMITS, skip=(row, corner), cell="comparator"), "comparator")
    _, rows = datasheet.read_run("comparator")
    with pytest.raises(datasheet.DatasheetError, match=f"no figure for row {row} at corner {corner}"):
        datasheet.table(CMP_LIMITS, rows, "comparator")
    # the full run tables every row
    write_run(tmp_path, full_values(CMP_LIMITS, cell="comparator"), "comparator")
    _, rows = datasheet.read_run("comparator")
    lines = datasheet.table(CMP_LIMITS, rows, "comparator")
    assert lines[0] == "| row | figure | limit | unit | tt | ss_hot | ff_cold | kind |"
    assert len(lines) == 2 + len(CMP_LIMITS["spec"])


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


# ---- the blocks' [datasheet] tables and the text ---------------------------------------

SIZING = {"devices": {"M1": {"model": "sky130_fd_pr__nfet_01v8_lvt", "w_um": 16.0, "l_um": 1.0, "nf": 8},
                      "RB": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": 0.35, "l_um": 97.465}}}
REPORT = {"verdict": "PASS", "checks": {}}
RUN_LINE = ("Made by `signoff run signoff/ota.toml` on commit abc1234, with no uncommitted changes outside the "
            "generated reports of doc/.")
OWN_LINE = ("Made by `make datasheet` on commit def5678, with no uncommitted changes outside the generated "
            "reports of doc/.")
COMPARED = ["benches/ota/loop.sp", "views/ota.va"]
BEYOND = """<!-- generated by make beyond (python -m bowgm beyond); do not edit -->
# Beyond the specification

Figures outside the specification's conditions.

Made by `make beyond` on commit abc1234, with no uncommitted changes outside the generated reports of doc/.

## Phase margin against the load

| corner | 1 pF | 3 pF |
|---|---|---|
| tt | 75 | 62 |
"""
PROOF = """<!-- generated by bowgm proof (python -m bowgm proof comparator); do not edit -->
# Proof of comparator: the sizer's predictions against ngspice

Predictions recomputed from the equations.

Made by `python -m bowgm proof comparator` on commit abc1234, with no uncommitted changes outside the generated reports of doc/.

| figure | corner | predicted | simulated | deviation | agrees |
|---|---|---|---|---|---|
| gain_db | tt | 65.08 | 63.08 | +2.00 dB (limit 3 dB) | yes |
| delay_vlo_ns | tt | 23.05 | 23.15 | -0.4% (limit 30%) | yes |

Misses listed on signoff/pending: none.
"""


def rows_of(tmp_path, limits, cell):
    """The synthetic run's rows (full_values) as read_run gives them."""
    path = tmp_path / f"values-{cell}.csv"
    path.write_text(full_values(limits, cell=cell))
    rows = {}
    for r in read_values(path):
        rows.setdefault(r["row"], []).append((r["where"], r["value"], r["unit"], r["netlist"]))
    return rows


def write_beyond(tmp_path):
    path = tmp_path / "beyond-ota.md"
    path.write_text(BEYOND)
    return path


def test_the_otas_text_is_the_writers_before_the_blocks_named_their_plots(tmp_path):
    block = load_block("ota")
    sheet = datasheet.load_sheet(block)
    parts = {"beyond": datasheet.beyond_section(write_beyond(tmp_path)), "proof": None}
    got = datasheet.text(block, sheet, LIMITS, REPORT, rows_of(tmp_path, LIMITS, "ota"), SIZING, RUN_LINE,
                         COMPARED, OWN_LINE, parts)
    assert got == (ROOT / "tests" / "cases" / "datasheet-ota.md").read_text()


def test_the_comparators_text(tmp_path):
    block = load_block("comparator")
    sheet = datasheet.load_sheet(block)
    (tmp_path / "proof-comparator.md").write_text(PROOF)
    (tmp_path / "pending").write_text("proof:ota:gain_db:tt x\nproof:comparator:slew_rise_vus:tt predicted 1932 V/us\n")
    parts = {"beyond": None, "proof": datasheet.proof_section(tmp_path / "proof-comparator.md", "comparator",
                                                              tmp_path / "pending")}
    got = datasheet.text(block, sheet, CMP_LIMITS, REPORT, rows_of(tmp_path, CMP_LIMITS, "comparator"), SIZING,
                         RUN_LINE, COMPARED, OWN_LINE, parts, ["The ends of the plot repeat the runs."]).splitlines()
    assert ("Load 20 fF on out; the ramp span vlo 0.7 V to vhi 1.1 V, the ramp on inp rising at 0.1 V/us; "
            "static overdrive vod 10 mV. Outside these three corners the delay_spread row fails at ss, 1.98 V, -40 C "
            "(with R and C high and low), and the output_levels row fails at ss, 1.62 V, 125 C with R and C low "
            "(doc/reports/crossings-comparator.md).") in got
    assert "| single_transition | ramp.transitions | min 1, max 1 | count | 12 | 12.1 | 12.2 | binding |" in got
    assert "## Beyond the specification" not in got
    i = got.index("## Proof")
    assert got[i + 4].startswith("Made by `python -m bowgm proof comparator` on commit abc1234")
    assert got[i + 6:i + 10] == PROOF.splitlines()[7:11]
    assert "- proof:comparator:slew_rise_vus:tt predicted 1932 V/us" in " ".join(got[i + 10:])
    j = got.index("## Plots")
    assert got[j + 2:] == ["The ends of the plot repeat the runs.", "",
                           "![delay against overdrive](img/comparator-delay-overdrive.png)", "",
                           "![delay against common mode](img/comparator-delay-cm.png)"]


def with_sheet(name, change):
    block = load_block(name)
    sheet = json.loads(json.dumps(block["datasheet"]))
    change(sheet)
    return dict(block, datasheet=sheet)


def _drop(key):
    return lambda s: s.pop(key)


@pytest.mark.parametrize("change, words", [
    (lambda s: s.clear(), "missing key 'datasheet.conditions'"),
    (lambda s: s.update(beyon=True), "unknown key 'datasheet.beyon'"),
    (_drop("plot"), "missing key 'datasheet.plot'"),
    (lambda s: s.update(proof="linked"), "'datasheet.proof' 'linked' is neither named nor copied"),
    (lambda s: s["plot"][0].update(run="delay"), r"'datasheet.plot\[0\].run' 'delay' is no \[\[datasheet.run\]\]"),
    (lambda s: s["plot"][1].update(image="comparator-delay-overdrive.png"), "drawn twice"),
    (lambda s: s["plot"][1].update(image="../comparator-delay-cm.png"), "must be a .png file name"),
    (lambda s: s["plot"][1].pop("window"), r"'datasheet.plot\[1\]' misses window"),
    (lambda s: s["plot"][1].update(labels=["a", "b"]), "unknown key labels for kind xy"),
    (lambda s: s["run"][0].update(writes="d.txt"), "before, insert and writes go together"),
    (lambda s: s["run"][0].update(writes="d.txt", before=".endc", insert="wrdata d.txt x\n"),
     "a xy plot needs a run that prints its points"),
])
def test_a_garbled_datasheet_table_fails_naming_the_key(change, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.load_sheet(with_sheet("comparator", change))


def test_a_block_without_datasheet_table_fails():
    block = dict(load_block("comparator"), datasheet=None)
    with pytest.raises(datasheet.DatasheetError, match=r"block.toml: no \[datasheet\] table"):
        datasheet.load_sheet(block)


@pytest.mark.parametrize("template, words", [("Load {cload:nF} nF", "nF"), ("at {vcm} V", "vcm")])
def test_a_conditions_line_with_unknown_unit_or_name_fails(template, words):
    with pytest.raises(datasheet.DatasheetError, match=f"cannot fill .*{words}"):
        datasheet.fill(template, CMP_LIMITS["corner"][0]["params"], "conditions")


def test_units_scale_the_parameters():
    p = CMP_LIMITS["corner"][0]["params"]
    assert datasheet.fill("{cload:fF} fF, {slope:V/us} V/us, {vod:mV} mV, {vlo} V", p, "x") == \
        "20 fF, 0.1 V/us, 10 mV, 0.7 V"


def xy_run(xs, ys):
    return {"printed": {"inn_v": xs, "ramp_delay_ns": ys}, "log": Path("run.log"), "table": None}


CM_PLOT = {"x": "inn_v", "y": "ramp_delay_ns", "window": 2000, "ends_are_row": "ramp_delay",
           "image": "comparator-delay-cm.png"}


def test_a_point_at_the_decks_window_fails_naming_it():
    with pytest.raises(datasheet.DatasheetError, match="ramp_delay_ns = 2000 at inn_v = 0.9 is the deck's window"):
        datasheet.xy_points(CM_PLOT, xy_run([0.7, 0.9, 1.1], [23.0, 2000.0, 20.0]))


@pytest.mark.parametrize("xs, ys", [([0.7, 0.9, 1.1], [23.0, 20.0]), ([0.7], [23.0]), ([], [])])
def test_too_few_or_unpaired_points_fail(xs, ys):
    with pytest.raises(datasheet.DatasheetError, match="not two or more points"):
        datasheet.xy_points(CM_PLOT, xy_run(xs, ys))


@pytest.mark.parametrize("vlo, vhi, ok", [(23.2 * 1.0099, 19.8, True), (23.2 * 1.0101, 19.8, False),
                                          (23.2, 19.8 * 0.9901, True), (23.2, 19.8 * 0.9899, False),
                                          (19.8, 23.2, False)])
def test_the_plots_ends_against_the_runs_tt_figures(vlo, vhi, ok):
    """Each end within 1% of its tt figure, in the order printed (vlo, then vhi): just inside,
    just outside, and the two ends swapped."""
    rows = {"ramp_delay": [("tt", 23.2, "ns", "layout"), ("ss_hot", 30.0, "ns", "layout"),
                           ("tt", 19.8, "ns", "layout")]}
    run = xy_run([0.7, 0.9, 1.1], [vlo, 21.0, vhi])
    if ok:
        assert "23.2 and 19.8 in the signoff run at tt" in datasheet.ends_note(CM_PLOT, run, rows)
    else:
        with pytest.raises(datasheet.DatasheetError, match="are not row ramp_delay's tt figures 23.2 and 19.8"):
            datasheet.ends_note(CM_PLOT, run, rows)


def test_the_plots_ends_need_both_tt_figures_of_the_row():
    rows = {"ramp_delay": [("tt", 23.2, "ns", "layout")]}
    with pytest.raises(datasheet.DatasheetError, match="1 figures at tt"):
        datasheet.ends_note(CM_PLOT, xy_run([0.7, 1.1], [23.2, 19.8]), rows)


def test_a_missing_or_foreign_proof_report_fails(tmp_path):
    path = tmp_path / "proof-comparator.md"
    with pytest.raises(datasheet.DatasheetError, match="run `make proof-comparator` first"):
        datasheet.proof_section(path, "comparator")
    path.write_text(PROOF.replace("Made by `python -m bowgm proof comparator`", "Made by `python -m bowgm proof ota`"))
    with pytest.raises(datasheet.DatasheetError, match="no line naming its run"):
        datasheet.proof_section(path, "comparator")
    path.write_text("\n".join(line for line in PROOF.splitlines() if not line.startswith("|")))
    with pytest.raises(datasheet.DatasheetError, match="no table of figures"):
        datasheet.proof_section(path, "comparator")


def test_a_bench_deck_without_the_line_to_write_before_fails(tmp_path, monkeypatch):
    """A plot run whose deck lacks the line its vectors are written before fails naming the
    deck, before ngspice runs."""
    block = with_sheet("ota", lambda s: s["run"][0].update(before="  no such line"))
    sheet = datasheet.load_sheet(block)
    sheet["run"] = {"loop": sheet["run"]["loop"]}
    monkeypatch.chdir(ROOT)
    with pytest.raises(datasheet.DatasheetError, match="benches/ota/loop.sp: no line '  no such line'"):
        datasheet.plot_runs(block, sheet, tmp_path / "none.spice", tmp_path / "runs")
