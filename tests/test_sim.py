"""Reading the benches' "name = value" lines (bowgm.sim)."""
from pathlib import Path

import pytest

from bowgm.sim import SimError, parse_results, require, sim

CASES = Path(__file__).resolve().parent / "cases"


def test_good_log_parses():
    found = parse_results((CASES / "bench-good.log").read_text())
    assert require(found, ["gain_db", "ugf_mhz", "pm_deg"]) == {
        "gain_db": 73.5133, "ugf_mhz": 11.9178, "pm_deg": 75.8222}


def test_garbled_value_fails():
    with pytest.raises(SimError, match="ugf_mhz = nan"):
        parse_results((CASES / "bench-garbled.log").read_text())


def test_name_twice_fails_where_one_is_expected():
    found = parse_results((CASES / "bench-twice.log").read_text())
    assert found["idd_ua"] == [57.281, 12.0]
    with pytest.raises(SimError, match="idd_ua printed twice"):
        require(found, ["idd_ua"])


def test_missing_value_fails():
    found = parse_results((CASES / "bench-good.log").read_text())
    with pytest.raises(SimError, match="no value for idd_ua"):
        require(found, ["gain_db", "idd_ua"])


def test_unknown_bench_fails():
    with pytest.raises(SimError):
        sim("nobench", "tt", ["gain_db"])


FIXTURES = Path(__file__).resolve().parent / "fixtures"


def test_run_with_every_row_met():
    from bowgm.sim import outcome
    assert outcome(0, (FIXTURES / "signoff-sim-met.txt").read_text()) == "met"


def test_missed_row_is_not_a_failed_run():
    """signoff sim exits 1 when a row misses its limit; the figures stand (the proof needs them)."""
    from bowgm.sim import outcome
    assert outcome(1, (FIXTURES / "signoff-sim-missed.txt").read_text()) == "missed"


@pytest.mark.parametrize("fixture, words", [
    ("signoff-sim-failed.txt", "no figure for supply_current, powerdown_current"),
    ("signoff-sim-no-netlist.txt", "no figure for supply_current"),
])
def test_run_that_gave_no_figure_fails(fixture, words):
    from bowgm.sim import outcome
    with pytest.raises(SimError, match=words):
        outcome(1, (FIXTURES / fixture).read_text())


def test_bench_that_no_row_uses_is_met():
    """signoff sim of a bench no row reads (dc, op) prints its figures and no row line, exit 0;
    the figures come from the log, which require() holds."""
    from bowgm.sim import outcome
    assert outcome(0, "dc tt: gain_dc_db=71.2\nNot a sign-off. Schematic of ota\n") == "met"


@pytest.mark.parametrize("code, text", [
    (1, ""), (2, "row supply_current, met on the schematic: 1 uA (at most 100) at tt"),
    (0, "row supply_current, missed on the schematic: 200 uA (at most 100) at tt"),
    (1, "row supply_current, met on the schematic: 1 uA (at most 100) at tt"),
    (1, "row supply_current, judged somehow"),
])
def test_unclear_outcome_fails(code, text):
    """An exit status the rows don't explain, or an unparsed row line: a failure."""
    from bowgm.sim import outcome
    with pytest.raises(SimError):
        outcome(code, text)
