"""adc8's benches against second computations, and its range cases, on the schematic.

Each run goes through `signoff sim signoff/adc8.toml BENCH --schematic --corner C`, which needs
build/adc8/adc8.spice and build/cosim/adc8_seq2 (`make build/adc8/adc8.spice cosim`; make pytest
makes both first). Times are single runs on one core of this machine.

- The codes of the convert runs (benches/adc8/convert.sp at tt: vin = vhi and the middle of the
  span, the Verilog counter through d_cosim) equal the codes that the linearity bench's transfer
  gives at the same vin (benches/adc8/linearity.sp at tt through benches/adc8/linearity.py, whose
  transitions are in linearity.csv of its run folder): the code of vin is the highest k whose
  transition lies at or below vin. The count n of each convert run (its own trip time, printed
  as n_hi and n_mid) lies within 0.02 periods of the transfer's n at that vin, so both benches
  count from the same edge and the cells wake alike (both decks raise en 50 periods before rst
  falls; with the linearity deck's cells awake from its operating point instead, the count at
  vhi lay 0.024 periods from the convert deck's at tt). A vin within 0.05 LSB below a transition is undecidable (the convert deck's
  adc_bridge sees cmp up to one 1 ns time point late) and fails as such. Architecture 12.4.
  linearity about 18 s, convert (no samples) about 6 s, run side by side.
- The energy of the vhi conversion against vdd x (idd of the integrator + idd of the comparator)
  x en's high time (the blocks' sizings' predicted idd_ua at tt, designs/*/NAME.sizing.json,
  41.30 + 20.20 uA; their supply benches gave 41.12 + 20.36 uA on the schematic, the same sum
  within 0.1%). The simulated energy lies 14% under the hand figure at tt (0.449 against
  0.522 nJ): the cells draw about 43 uA while they wake with rst high and about 56 uA while
  ramping with cmp low (both from the tt runs of vhi and of the middle of the span), and the
  comparator's supply bench gives 13.36 uA with its output low (`--at vod=-0.01`) against
  20.36 uA with it high. A margin of 25% either way holds that, and fails at a factor of 2
  either way and at a supply shared with the middle conversion (design review NR-4: the deck
  run once with xmid on vddhi gave 0.729 nJ, 1.40 times the hand figure). Uses the tt convert
  run above.
- The range cases (benches/adc8/range.sp, design review NR-1) at tt, ss_hot and ff_cold: vin =
  0.6 V gives code 0 with under = 1 and en high for WAKE + 1 periods; 1.55 V gives code 255 with
  over = 1 and en high for WAKE + 256 periods; en falls within the 8 us of the conversion_time
  row. About 7 s a corner, 21 s in all.
"""
import csv
import json
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bowgm.sim import SimError, outcome, parse_results, require, sim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/adc8.toml"
LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
ROWS = {row["figure"]: row for row in LIMITS["spec"]}
CORNERS = {c["name"]: c for c in LIMITS["corner"]}
SIZING = json.loads((ROOT / "designs" / "adc8" / "adc8.sizing.json").read_text())
WAKE = SIZING["design"]["wake_periods"]
LATENCY_LSB = 0.05     # the convert deck's 1 ns time points in a 20 ns period
N_AGREE = 0.02         # periods: n of a convert run against the transfer's
ENERGY_MARGIN = 0.25   # the hand energy's relative margin
CONVERT = ["time_us", "en_us", "energy_nj", "code_hi", "over_hi", "under_hi", "n_hi",
           "code_mid", "over_mid", "under_mid", "n_mid"]
LINEARITY = ["code_vhi", "code_vlo", "lsb_line_mv"]
RANGE = ["code_below", "over_below", "under_below", "time_below_us", "en_below_us",
         "code_above", "over_above", "under_above", "time_above_us", "en_above_us"]
BUILT = [ROOT / "build" / "adc8" / "adc8.spice", ROOT / "build" / "cosim" / "adc8_seq2"]


class SecondError(Exception):
    """A second computation that can't be made: the message names the file or the vin."""


def read_transitions(path):
    """{k: vin_v} of linearity.csv (k, vin_v, inl_lsb, dnl_lsb), written by linearity.py."""
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:2] != ["k", "vin_v"]:
        raise SecondError(f"{path}: garbled header {lines[0] if lines else ''!r}")
    rows = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        try:
            k, vin = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise SecondError(f"{path}, line {number}: garbled row {','.join(fields)!r}") from None
        if k in rows or (rows and (k != max(rows) + 1 or vin <= rows[max(rows)])):
            raise SecondError(f"{path}, line {number}: transition {k} out of order")
        rows[k] = vin
    if len(rows) < 2:
        raise SecondError(f"{path}: fewer than two transitions")
    return rows


def transfer_code(rows, vin, lsb):
    """(code, n) that the transfer gives at VIN: the code is the highest k whose transition lies
    at or below vin, n that code plus vin's place between its transitions (in LSB past the last
    one). A vin outside the transitions, or within LATENCY_LSB below one, is an error."""
    ks = sorted(rows)
    if not rows[ks[0]] <= vin < rows[ks[-1]] + lsb:
        raise SecondError(f"vin = {vin} V lies outside the transitions {rows[ks[0]]} to {rows[ks[-1]]} V "
                          f"(and one LSB past the last)")
    code = max(k for k in ks if rows[k] <= vin)
    following = rows.get(code + 1, rows[code] + lsb)  # the next transition, or one LSB past the last
    width = following - rows[code]
    if following - vin < LATENCY_LSB * width:
        raise SecondError(f"vin = {vin} V lies within {LATENCY_LSB} LSB below transition {code + 1}: undecidable")
    return code, code + (vin - rows[code]) / width


def linearity_run(corner):
    """The linearity bench at CORNER: (post script's figures, transitions)."""
    cmd = ["signoff", "sim", CONFIG, "linearity", "--schematic", "--corner", corner, "-j", "1"]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    outcome(done.returncode, done.stdout + done.stderr, " ".join(cmd))
    folder = ROOT / "build" / "signoff" / "adc8.sim.linearity" / "spec" / "linearity" / corner
    post = folder / "post.log"
    if not post.is_file():
        raise SimError(f"{post}: no output of the post script")
    figures = require(parse_results(post.read_text(), str(post)), LINEARITY, str(post))
    return figures, read_transitions(folder / "linearity.csv")


@pytest.fixture(scope="module")
def tt():
    missing = [str(p.relative_to(ROOT)) for p in BUILT if not p.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make build/adc8/adc8.spice cosim` first")
    with ThreadPoolExecutor(2) as pool:
        lin = pool.submit(linearity_run, "tt")
        conv = pool.submit(sim, "convert", "tt", CONVERT, config=CONFIG, root=ROOT, samples=0)
        return lin.result(), conv.result()


def test_convert_codes_equal_the_linearity_transfer(tt):
    (figures, rows), conv = tt
    p = CORNERS["tt"]["params"]
    lsb = figures["lsb_line_mv"] * 1e-3
    for x, vin in (("hi", p["vhi"]), ("mid", (p["vlo"] + p["vhi"]) / 2)):
        code, n = transfer_code(rows, vin, lsb)
        assert (conv[f"code_{x}"], conv[f"over_{x}"], conv[f"under_{x}"]) == (code, 0, 0), (x, vin, n)
        assert conv[f"n_{x}"] == pytest.approx(n, abs=N_AGREE), (x, vin)
    assert conv["code_hi"] == figures["code_vhi"]


def test_energy_against_idd_vdd_and_en_time(tt):
    _, conv = tt
    idd = sum(json.loads((ROOT / "designs" / b / f"{b}.sizing.json").read_text())["predicted"]["tt"]["idd_ua"]
              for b in ("integrator", "comparator")) * 1e-6
    hand_nj = CORNERS["tt"]["vdd"] * idd * conv["en_us"] * 1e-6 * 1e9
    assert conv["energy_nj"] == pytest.approx(hand_nj, rel=ENERGY_MARGIN)
    assert conv["en_us"] == pytest.approx((WAKE + conv["code_hi"] + 1) / CORNERS["tt"]["params"]["fclk"] * 1e6,
                                          abs=1e-4)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_range_cases_end_in_time_with_their_flags(corner):
    missing = [str(p.relative_to(ROOT)) for p in BUILT if not p.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run `make build/adc8/adc8.spice cosim` first")
    got = sim("range", corner, RANGE, config=CONFIG, root=ROOT)
    period_us = 1e6 / CORNERS[corner]["params"]["fclk"]
    assert (got["code_below"], got["under_below"], got["over_below"]) == (0, 1, 0)
    assert (got["code_above"], got["under_above"], got["over_above"]) == (255, 0, 1)
    assert got["en_below_us"] == pytest.approx((WAKE + 1) * period_us, abs=1e-4)
    assert got["en_above_us"] == pytest.approx((WAKE + 256) * period_us, abs=1e-4)
    for x in ("below", "above"):
        assert got[f"time_{x}_us"] == pytest.approx(got[f"en_{x}_us"], abs=1e-4)
        assert got[f"en_{x}_us"] <= ROWS["convert.time_us"]["max"]


# ---- the helpers on synthetic transitions ----------------------------------------------------

def write_csv(path, rows):
    path.write_text("k,vin_v,inl_lsb,dnl_lsb\n" + "".join(f"{k},{v},0,0\n" for k, v in rows))
    return path


def test_transfer_code_inside_and_at_the_edges(tmp_path):
    rows = read_transitions(write_csv(tmp_path / "l.csv", [(10, 0.70), (11, 0.71), (12, 0.72)]))
    assert transfer_code(rows, 0.705, 0.01) == (10, pytest.approx(10.5))
    assert transfer_code(rows, 0.71, 0.01) == (11, pytest.approx(11.0))
    assert transfer_code(rows, 0.7249, 0.01) == (12, pytest.approx(12.49))   # past the last, by the lsb


def test_transfer_code_fails_near_a_transition_and_outside(tmp_path):
    rows = read_transitions(write_csv(tmp_path / "l.csv", [(10, 0.70), (11, 0.71), (12, 0.72)]))
    with pytest.raises(SecondError, match="undecidable"):
        transfer_code(rows, 0.7096, 0.01)      # 0.04 LSB below transition 11
    assert transfer_code(rows, 0.7094, 0.01)[0] == 10   # 0.06 LSB below it
    with pytest.raises(SecondError, match="outside"):
        transfer_code(rows, 0.699, 0.01)
    with pytest.raises(SecondError, match="outside"):
        transfer_code(rows, 0.7301, 0.01)


def test_read_transitions_fails_on_missing_garbled_or_disordered_files(tmp_path):
    with pytest.raises(SecondError, match="no such file"):
        read_transitions(tmp_path / "none.csv")
    (tmp_path / "h.csv").write_text("code,vin\n1,0.7\n")
    with pytest.raises(SecondError, match="header"):
        read_transitions(tmp_path / "h.csv")
    (tmp_path / "g.csv").write_text("k,vin_v,inl_lsb,dnl_lsb\n10,0.70,0,0\n11,x,0,0\n")
    with pytest.raises(SecondError, match="line 3"):
        read_transitions(tmp_path / "g.csv")
    with pytest.raises(SecondError, match="out of order"):
        read_transitions(write_csv(tmp_path / "o.csv", [(10, 0.70), (12, 0.72)]))
    with pytest.raises(SecondError, match="out of order"):
        read_transitions(write_csv(tmp_path / "f.csv", [(10, 0.70), (11, 0.69)]))
    with pytest.raises(SecondError, match="fewer than two"):
        read_transitions(write_csv(tmp_path / "one.csv", [(10, 0.70)]))
