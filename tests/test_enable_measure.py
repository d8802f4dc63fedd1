"""The enable bench's measurement (benches/ota/enable.sp) on stand-in OTAs (design review DR-3).

The deck runs as signoff composes it, a header of parameters, the cell, then the deck's body;
the stand-ins need no kit models. A dead or floating output, and a final value more than 1%
off v(inp), print the window length (10 us), which fails the row; an RC output settles in
tau ln(100), the hand figure.
"""
import math
import subprocess
from pathlib import Path

import pytest

from bowgm.sim import parse_results, require

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = ".param vdd=1.8\n.param cload=2e-12\n.param vcm=0.9\n.param vlo=0.7\n.param vhi=1.1\n"


def run_enable(stub, tmp_path):
    body = (ROOT / "benches" / "ota" / "enable.sp").read_text().split("\n", 1)[1]
    deck = f"* enable on {stub}\n{PARAMS}.include {CASES / stub}\n{body}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-600:] + done.stderr[-600:]
    return require(parse_results(done.stdout, stub), ["settle_us", "settle_held_us", "final_ok", "reached"], stub)


@pytest.mark.parametrize("stub", ["ota-dead.sp", "ota-floating.sp", "ota-final-off-1p1.sp"])
def test_failed_wake_up_prints_the_window(stub, tmp_path):
    assert run_enable(stub, tmp_path)["settle_us"] == 10


@pytest.mark.parametrize("stub", ["ota-rc.sp", "ota-final-off-0p9.sp"])
def test_rc_settles_in_tau_ln100(stub, tmp_path):
    tau_us = 100e3 * 2e-12 * 1e6
    got = run_enable(stub, tmp_path)
    assert got["settle_us"] == pytest.approx(tau_us * math.log(100), rel=0.02)
