"""The datasheet's reading of the signoff run (bowgm.datasheet): a missing or garbled run
fails naming the file; the table puts each corner's figures under its column, both slew
edges in the order printed."""
import os
import tomllib
from pathlib import Path

import pytest

from bowgm import datasheet

ROOT = Path(__file__).resolve().parent.parent


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.read_run()


def test_garbled_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    d = tmp_path / "build" / "signoff" / "ota" / "spec"
    d.mkdir(parents=True)
    (d.parent / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    (d / "values.csv").write_text("row,where,value,unit,netlist\ndc_gain,tt,abc,dB,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv: garbled row"):
        datasheet.read_run()


def test_table_columns_and_edges():
    limits = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())
    rows = {"slew_rate": [("tt", 6.5, "V/us", "layout"), ("tt", 5.8, "V/us", "layout"),
                          ("ss_hot", 4.4, "V/us", "layout"), ("ff_cold", 9.7, "V/us", "layout")],
            "dc_gain": [("ff_cold", 73.0, "dB", "layout"), ("tt", 72.0, "dB", "layout")]}
    lines = datasheet.table(limits, rows)
    slew = next(line for line in lines if line.startswith("| slew_rate "))
    assert "| 6.5 / 5.8 | 4.4 | 9.7 |" in slew
    gain = next(line for line in lines if line.startswith("| dc_gain "))
    assert "| 72 |  | 73 |" in gain
