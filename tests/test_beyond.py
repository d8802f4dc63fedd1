"""bowgm.beyond (make beyond): the runs it asks signoff for, the picking of each figure from
signoff's values.csv by row, corner and condition, and a report of figures with no verdict.
No simulation here: `make beyond` runs the benches (every CI run calls it)."""
import pytest

from bowgm import beyond
from bowgm.sim import SimError, split_where
from bowgm.spice import load_limits

LIMITS = load_limits("signoff/ota.limits.toml")
ROWS = [("phase_margin", "pm_deg")]


def found(*triples):
    return [{"row": r, "where": w, "value": v, "unit": "", "netlist": "layout"} for r, w, v in triples]


def test_plan_takes_the_corners_and_vlo_vhi_of_the_specification():
    runs = beyond.plan(LIMITS)
    corners = [c["name"] for c in LIMITS["corner"]]
    assert [(b, c) for b, c, *_ in runs if b == "loop"] == [("loop", c) for c in corners]
    cmrr = [r for r in runs if r[0] == "cmrr"]
    assert [r[1] for r in cmrr] == corners and all(r[3] == (0.7, 1.1) for r in cmrr)
    assert [r[:4] for r in runs if r[0] == "supply"] == [("supply", "ff_cold", "temp", (125.0,))]
    assert beyond.command("loop", "ff_cold", "cload", beyond.LOADS_F) == [
        "signoff", "sim", "signoff/ota.toml", "loop", "--corner", "ff_cold", "--at", "cload=1e-12,2e-12,3e-12"]


def test_plan_without_the_fast_corner_or_vlo_fails():
    limits = dict(LIMITS, corner=[c for c in LIMITS["corner"] if c["name"] != "ff_cold"])
    with pytest.raises(beyond.BeyondError, match="no corner ff_cold"):
        beyond.plan(limits)
    params = {k: v for k, v in LIMITS["corner"][0]["params"].items() if k != "vlo"}
    limits = dict(LIMITS, corner=[dict(c, params=params) for c in LIMITS["corner"]])
    with pytest.raises(beyond.BeyondError, match="no vlo and vhi"):
        beyond.plan(limits)


def test_pick_each_figure_by_corner_and_condition_in_either_order():
    rows = found(("phase_margin", "ff_cold cload=3e-12", 55.43), ("phase_margin", "ff_cold cload=1e-12", 75.78),
                 ("dc_gain", "ff_cold cload=1e-12", 73.45))
    got = beyond.pick(rows, "loop", "ff_cold", "cload", (1e-12, 3e-12), ROWS, "v.csv")
    assert got == {("phase_margin", 1e-12): 75.78, ("phase_margin", 3e-12): 55.43}
    assert beyond.pick(list(reversed(rows)), "loop", "ff_cold", "cload", (1e-12, 3e-12), ROWS, "v.csv") == got


def test_pick_reads_signoffs_float_spelling_of_the_condition():
    rows = found(("powerdown_current", "ff_cold temp=125.0", 544.2))
    assert beyond.pick(rows, "supply", "ff_cold", "temp", (125.0,), [("powerdown_current", "ipd_na")], "v.csv") == {
        ("powerdown_current", 125.0): 544.2}


@pytest.mark.parametrize("rows", [
    found(("phase_margin", "ff_cold cload=1e-12", 75.78)),                                  # 3 pF missing
    found(("phase_margin", "ff_cold cload=1e-12", 75.78), ("phase_margin", "tt cload=3e-12", 60.1)),  # other corner
    found(("phase_margin", "ff_cold cload=1e-12", 75.78), ("phase_margin", "ff_cold cload=3.1e-12", 55.0)),
    found(("phase_margin", "ff_cold cload=1e-12", 75.78), ("phase_margin", "ff_cold", 63.4)),  # no condition
])
def test_a_missing_figure_fails_naming_row_corner_and_condition(rows):
    with pytest.raises(beyond.BeyondError, match="0 figures for phase_margin at ff_cold cload=3e-12"):
        beyond.pick(rows, "loop", "ff_cold", "cload", (1e-12, 3e-12), ROWS, "v.csv")


def test_two_figures_for_one_condition_fail():
    rows = found(("phase_margin", "ff_cold cload=1e-12", 75.78), ("phase_margin", "ff_cold cload=1e-12", 70.0))
    with pytest.raises(beyond.BeyondError, match="2 figures for phase_margin at ff_cold cload=1e-12"):
        beyond.pick(rows, "loop", "ff_cold", "cload", (1e-12,), ROWS, "v.csv")


def test_a_garbled_where_fails():
    assert split_where("ff_cold cload=1e-12 vcm=0.7") == ("ff_cold", {"cload": 1e-12, "vcm": 0.7})
    assert split_where("tt") == ("tt", {})
    with pytest.raises(SimError, match="unparsed 'cload=abc'"):
        split_where("ff_cold cload=abc")
    rows = found(("phase_margin", "ff_cold cload", 75.78))
    with pytest.raises(SimError, match="unparsed 'cload'"):
        beyond.pick(rows, "loop", "ff_cold", "cload", (1e-12,), ROWS, "v.csv")


def test_report_gives_figures_runs_and_no_verdict():
    corners = [c["name"] for c in LIMITS["corner"]]
    results = {}
    for bench, corner, param, values, rows in beyond.plan(LIMITS):
        results[(bench, corner)] = {(row, v): 10.0 + i for i, (row, v) in enumerate((r, v) for r, _ in rows for v in values)}
    text = beyond.report(LIMITS, results, "Made by `make beyond` on commit abc1234.")
    assert "Made by `make beyond` on commit abc1234." in text
    assert "`signoff sim signoff/ota.toml loop --corner CORNER --at cload=1e-12,2e-12,3e-12`" in text
    assert "`signoff sim signoff/ota.toml cmrr --corner CORNER --at vcm=0.7,1.1`" in text
    assert "`signoff sim signoff/ota.toml supply --corner ff_cold --at temp=125`" in text
    assert "| cload (pF) | " + " | ".join(f"pm_deg {c}" for c in corners) in text
    assert "| 3 | 12 | 12 | 12 | 15 | 15 | 15 |" in text
    assert "| ipd_na (en = 0) | 10 |" in text
    cells = {c.strip() for line in text.splitlines() if line.startswith("| ") for c in line.strip("|").split("|")}
    assert not cells & {"yes", "no", "met", "missed", "pass", "fail"}
