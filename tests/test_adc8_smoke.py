"""The d_cosim smoke deck of adc8 (benches/adc8/smoke.sp) on the behavioural stand-in.

Plain ngspice, as signoff composes a run: title, the stand-in (tests/cases/adc8-standin.sp),
the deck's body, then the tt corner's parameters from signoff/adc8.limits.toml (the last
.param wins, so they override the deck's defaults). The sequencer is compiled from rtl/ by
iverilog into the run's own folder as build/cosim/adc8_seq2, and $ROOT is written as ".":
ngspice lowers the case of the path in sim_args, and a folder of the test's choosing could
hold capitals. A run fails on a non-zero exit, a time-out, an error line, a missing figure,
and on a log that says "mismatched XSPICE/co-simulator input counts" (the vvp file not
found: the counter reads 0 and the run goes on).

Hand figures for the stand-in at tt (slope s, T = 1/fclk, WAKE = 50 periods): rst falls
through vdd/2 half of the bridge's 1 ns fall after clock edge 0, and cmp crosses vdd/2 between
RC ln 2 = 0.69 ns (a step) and RC = 1 ns (a ramp) after the ramp passes vin, so
n(vin) = ((vin - vstart)/s + 1.19 to 1.5 ns) fclk and the code is floor(n) where both ends
give one code. en is high for (WAKE + code + 1) periods (the conversion ends at the edge that
first sees cmp high), code 0 with under = 1 ends at edge 1, and cmp never rising ends at edge
256 with 255 and over = 1; the energy is vdd x adc8_idd x that time (the stand-in draws
nothing else from vdd).
"""
import math
import os
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from bowgm.sim import parse_results, require

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "adc8" / "smoke.sp"
LINEARITY_DECK = CASES / "adc8-linearity-standin.sp"
LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
ROWS = {row["figure"]: row for row in LIMITS["spec"]}
TT = next(c for c in LIMITS["corner"] if c["name"] == "tt")
P = TT["params"]
VDD, FCLK, T = TT["vdd"], P["fclk"], 1 / P["fclk"]
SLOPE, IDD, WAKE = 0.116e6, 50e-6, 50
DELAY = (0.5e-9 + 1e-9 * math.log(2), 0.5e-9 + 1e-9)  # s: from edge 0 to the trip, less the ramp
MISMATCH = "mismatched XSPICE/co-simulator input counts"
NAMES = [f"{name}_{x}{unit}" for x in "ab" for name, unit in
         (("code", ""), ("done", ""), ("over", ""), ("under", ""), ("time", "_us"), ("en", "_us"),
          ("energy", "_nj"))]


class RunFailed(Exception):
    pass


def compile_sequencer(folder):
    (folder / "build" / "cosim").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "adc8_seq2", "-o", "build/cosim/adc8_seq2",
                           str(ROOT / "rtl" / "adc8_seq2.v"), str(ROOT / "rtl" / "adc8_seq.v")],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


def run_deck(folder, deck, names=(), **params):
    """Run DECK on the stand-in in FOLDER; return its printed figures (one value a name)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    body = deck.read_text().split("\n", 1)[1].replace("$ROOT", ".")
    body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
    values = {"vdd": VDD, **P, "adc8_slope": SLOPE, "adc8_idd": IDD, **params}
    tail = "".join(f".param {k}={v!r}\n" for k, v in values.items())
    (folder / "run.sp").write_text(f"* {deck.name} on adc8-standin\n.include {CASES / 'adc8-standin.sp'}\n"
                                   f"{body}\n{tail}.end\n")
    # ngspice line-buffered into the log (stdbuf), which is read while it runs: a run that
    # misses its vvp file can hang after the warning, so the warning ends it at once.
    with open(folder / "run.log", "w") as out:
        job = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        start = time.monotonic()
        while True:
            try:
                job.wait(timeout=0.5)
                break
            except subprocess.TimeoutExpired:
                log = (folder / "run.log").read_text(errors="replace")
                if MISMATCH in log or time.monotonic() - start > 300:
                    job.kill()
                    job.wait()
                    if MISMATCH in log:
                        raise RunFailed(f"{folder}: the log says '{MISMATCH}': the vvp file was not found") from None
                    raise RunFailed(f"{folder}: ngspice ran past 300 s") from None
    log = (folder / "run.log").read_text(errors="replace")
    if MISMATCH in log:
        raise RunFailed(f"{folder}: the log says '{MISMATCH}': the vvp file was not found")
    if job.returncode != 0:
        raise RunFailed(f"{folder}: ngspice exited {job.returncode}")
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if errors:
        raise RunFailed(f"{folder}: {errors[0].strip()}")
    return require(parse_results(log, str(folder / "run.log")), list(names), str(folder / "run.log"))


def smoke(folder, **vins):
    compile_sequencer(folder)
    return run_deck(folder, DECK, NAMES, **vins)


def hand_code(vin):
    codes = {math.floor(((vin - P["vstart"]) / SLOPE + d) * FCLK) for d in DELAY}
    assert len(codes) == 1, f"vin = {vin} V lies too near a transition for a hand figure"
    return min(max(codes.pop(), 0), 255)


def check_conversion(got, x, code, over=0, under=0):
    assert (got[f"code_{x}"], got[f"done_{x}"], got[f"over_{x}"], got[f"under_{x}"]) == (code, 1, over, under)
    periods = WAKE + (1 if under else min(code + 1, 256))
    assert got[f"en_{x}_us"] == pytest.approx(periods * T * 1e6, abs=1e-4)
    assert got[f"time_{x}_us"] == pytest.approx(got[f"en_{x}_us"], abs=1e-4)
    assert got[f"energy_{x}_nj"] == pytest.approx(VDD * IDD * got[f"en_{x}_us"] * 1e-6 * 1e9, rel=1e-3)
    assert got[f"en_{x}_us"] <= ROWS["convert.time_us"]["max"]


def test_two_conversions_give_the_hand_codes(tmp_path):
    got = smoke(tmp_path)  # the deck's defaults: the middle of the span and vhi
    mid = (P["vlo"] + P["vhi"]) / 2
    assert (hand_code(mid), hand_code(P["vhi"])) == (94, 181)
    check_conversion(got, "a", 94)
    check_conversion(got, "b", 181)


def test_under_and_over_range_end_in_time_with_their_flags(tmp_path):
    got = smoke(tmp_path, vin_a=0.6, vin_b=1.55)
    check_conversion(got, "a", 0, under=1)
    check_conversion(got, "b", 255, over=1)
    assert got["en_a_us"] == pytest.approx((WAKE + 1) * T * 1e6, abs=1e-4)     # 1.02 us
    assert got["en_b_us"] == pytest.approx((WAKE + 256) * T * 1e6, abs=1e-4)   # 6.12 us


def test_the_codes_agree_with_the_linearity_transfer(tmp_path):
    """The second computation of architecture 12.4, on the stand-in: the linearity form's
    transition 100 and code of vhi (tests/cases/adc8-linearity-standin.sp through
    benches/adc8/linearity.py) against conversions 0.3 LSB either side of that transition."""
    lin = tmp_path / "linearity"
    run_deck(lin, LINEARITY_DECK)
    env = os.environ | {"SIGNOFF_DIR": str(lin), "SIGNOFF_FCLK": repr(FCLK), "SIGNOFF_VLO": repr(P["vlo"]),
                        "SIGNOFF_VHI": repr(P["vhi"])}
    done = subprocess.run(["python3", str(ROOT / "benches" / "adc8" / "linearity.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = parse_results(done.stdout)
    rows = {int(r.split(",")[0]): float(r.split(",")[1])
            for r in (lin / "linearity.csv").read_text().splitlines()[1:]}
    width = figures["lsb_line_mv"][0] * 1e-3
    assert figures["inl_lsb"][0] < 0.01 and figures["dnl_lsb"][0] < 0.01
    below = smoke(tmp_path / "below", vin_a=rows[100] - 0.3 * width, vin_b=P["vhi"])
    above = smoke(tmp_path / "above", vin_a=rows[100] + 0.3 * width, vin_b=P["vlo"])
    assert (below["code_a"], above["code_a"]) == (99, 100)
    assert below["code_b"] == figures["code_vhi"][0] == 181
    assert above["code_b"] == figures["code_vlo"][0]


def test_a_run_without_its_vvp_file_fails(tmp_path):
    with pytest.raises(RunFailed, match=MISMATCH):
        run_deck(tmp_path, DECK, NAMES)  # no build/cosim/adc8_seq2 in this folder


def test_the_deck_holds_one_cosimulation_and_a_supply_per_cell():
    """Design review NR-4: one d_cosim instance a deck; each cell from its own VDD source."""
    text = DECK.read_text()
    assert len([l for l in text.splitlines() if "d_cosim" in l and l.startswith(".model")]) == 1
    cells = [l.split() for l in text.splitlines() if l.split() and l.split()[-1] == "adc8"]
    supplies = [c[1] for c in cells]
    assert len(cells) == 2 and len(set(supplies)) == 2
    for node in supplies:
        sources = [l.split() for l in text.splitlines() if l.lower().startswith("v")]
        assert [src[1:] for src in sources if src[1] == node] == [[node, "0", "{vdd}"]]
