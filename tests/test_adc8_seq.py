"""The sequencer and counter of adc8 (rtl/adc8_seq.v, rtl/adc8_seq2.v) under Icarus.

Each test compiles a testbench with iverilog and runs it with vvp; a run passes only when it
ends with its summary line and reports no error (a bench that stops early, a compile warning
or a missing tool fails). The benches' cases are listed in rtl/tb_adc8_seq.v and
rtl/tb_adc8_seq2.v: normal counts (cmp rising between edge k and k+1 after rst falls gives
code k), a pair 1 ns either side of edge 100 (codes 99 and 100: an off-by-one), cmp already
high (code 0, under-range), cmp never rising (255, over-range, en falling 256 periods after
rst), and the times of en, rst and done. Two deliberate bugs (tests/faults/adc8_seq_*.patch),
planted in a copy of rtl/, must be caught by the same bench.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
SUMMARY = re.compile(r"^(tb_adc8_seq2?): WAKE = (\d+) checks = (\d+) errors = (\d+)$", re.M)


def simulate(folder, bench, sources, params=(), rtl=ROOT / "rtl"):
    """Compile BENCH with SOURCES (files of RTL) and run it; return (summary, log text)."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / bench
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench, *(f"-P{bench}.{p}" for p in params),
                               "-o", str(out), str(rtl / f"{bench}.v"), *(str(rtl / s) for s in sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed on {bench}: {compiled.stderr}"
    assert compiled.stderr.strip() == "", f"iverilog warned on {bench}: {compiled.stderr}"
    ran = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=120)
    text = ran.stdout + ran.stderr
    assert ran.returncode == 0, f"vvp exited {ran.returncode} on {bench}:\n{text}"
    found = SUMMARY.findall(text)
    assert len(found) == 1 and found[0][0] == bench, f"{bench} ended without its summary line:\n{text}"
    name, wake, checks, errors = found[0]
    return {"wake": int(wake), "checks": int(checks), "errors": int(errors)}, text


def errors_of(text):
    return [line for line in text.splitlines() if line.startswith("ERROR")]


@pytest.mark.parametrize("wake", [None, 1, 7])
def test_the_sequencer_meets_its_bench(wake, tmp_path):
    summary, text = simulate(tmp_path, "tb_adc8_seq", ["adc8_seq.v"], [f"WAKE={wake}"] if wake else [])
    assert errors_of(text) == [] and summary["errors"] == 0, text
    assert summary["wake"] == (wake or 50)
    assert summary["checks"] >= 200  # every case ran (twelve conversions and the held request)
    # The cases' own lines, read a second time: the codes of the rule "cmp after k edges: k".
    codes = dict(re.findall(r"^case (.+?): code (\d+ over \d under \d)", text, re.M))
    assert codes["after 100 edges"] == "100 over 0 under 0"
    assert codes["just before edge 100"] == "99 over 0 under 0"
    assert codes["already high"] == "0 over 0 under 1"
    assert codes["never"] == "255 over 1 under 0"
    assert codes["after 255 edges"] == "255 over 0 under 0"


def test_the_default_wake_is_one_microsecond_at_fclk():
    """WAKE = 50 periods of the 50 MHz clock of signoff/adc8.limits.toml: 1.0 us."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
    fclk = {c["params"]["fclk"] for c in limits["corner"]}
    assert fclk == {50e6}
    assert re.search(r"parameter integer WAKE = 50\b", (ROOT / "rtl" / "adc8_seq.v").read_text())
    assert 50 / 50e6 == pytest.approx(1.0e-6)


def test_the_two_sequencer_top_meets_its_bench(tmp_path):
    summary, text = simulate(tmp_path, "tb_adc8_seq2", ["adc8_seq2.v", "adc8_seq.v"])
    assert errors_of(text) == [] and summary["errors"] == 0 and summary["checks"] == 14, text


def test_a_wake_of_zero_periods_is_refused(tmp_path):
    compiled = subprocess.run(["iverilog", "-g2012", "-Ptb_adc8_seq.WAKE=0", "-o", str(tmp_path / "tb"),
                               str(ROOT / "rtl" / "tb_adc8_seq.v"), str(ROOT / "rtl" / "adc8_seq.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "tb")], capture_output=True, text=True, timeout=60)
    assert "adc8_seq: ERROR WAKE = 0" in ran.stdout
    assert not SUMMARY.search(ran.stdout)


def planted(tmp_path, patch):
    """A copy of rtl/ with the deliberate bug PATCH applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} did not apply: {done.stdout}{done.stderr}"
    return copy / "rtl"


def test_an_off_by_one_count_is_caught(tmp_path):
    rtl = planted(tmp_path, "adc8_seq_off_by_one.patch")
    summary, text = simulate(tmp_path / "run", "tb_adc8_seq", ["adc8_seq.v"], rtl=rtl)
    errors = errors_of(text)
    assert summary["errors"] == len(errors) > 0
    assert any(e.startswith("ERROR just before edge 100: code: got 100, want 99") for e in errors), text
    assert any(e.startswith("ERROR after 100 edges: code: got 101, want 100") for e in errors), text


def test_a_count_without_an_end_is_caught(tmp_path):
    rtl = planted(tmp_path, "adc8_seq_no_end.patch")
    summary, text = simulate(tmp_path / "run", "tb_adc8_seq", ["adc8_seq.v"], rtl=rtl)
    errors = errors_of(text)
    assert summary["errors"] == len(errors) > 0
    assert any(e.startswith("ERROR never: over: got 0, want 1") for e in errors), text
    assert any(e.startswith("ERROR never: en low at the end") for e in errors), text
