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
