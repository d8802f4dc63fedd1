"""make adc8-histogram's arithmetic (bowgm/adc8_histogram.py) on hand cases, without ngspice.

- The sweep: POINTS inputs each in the middle of its share of the span; runs of eight
  consecutive ones, rising (the deck stops on its top cell), and a sweep that is no whole
  number of runs fails. The deck holds as many cells as the module gives it inputs.
- A run's log: t0 and eight trips read back; a missing, garbled or plot-prefixed trip, and a
  trip at t0, fail naming the log. Codes: floor((trip - t0) fclk), held within 0 .. 255.
- The histogram of hand codes: hits 2, 3, 2, 1 for codes 3 .. 6 give DNL +0.2 and -0.2 on
  the two codes between the end codes (mean 2.5), the worst the lower where both are equal;
  unequal errors in both orders; a missing code (DNL -1); a mean of hits a code just under
  and at MIN_MEAN_HITS; fewer than three codes.
- Transitions between neighbouring inputs: a straight count gives the hand transitions and,
  through the linearity bench's endpoint line, INL = DNL = 0; one input moved gives the hand
  INL; a count that falls or stays fails naming the inputs.
- The rows: INL and DNL just over and just under the inl and dnl rows' limits, in both orders,
  printed beside the limits with no verdict; limits without the rows fail.
"""
import math
import re
import tomllib
from pathlib import Path

import pytest

from bowgm import adc8_histogram as h
from bowgm.blocks.adc8 import linearity_module

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
ROWS = {r["name"]: r for r in LIMITS["spec"]}
FCLK = 50e6


def test_the_sweep_puts_each_input_in_the_middle_of_its_share():
    assert h.sweep(0.7, 1.1, 4) == pytest.approx([0.75, 0.85, 0.95, 1.05])
    with pytest.raises(h.HistogramError):
        h.sweep(0.7, 1.1, 1)
    with pytest.raises(h.HistogramError):
        h.sweep(1.1, 0.7, 8)


def test_runs_of_eight_and_a_sweep_that_is_no_whole_number_of_runs():
    vins = h.sweep(0.7, 1.1, 16)
    runs = h.groups(vins)
    assert [len(r) for r in runs] == [8, 8] and runs[0][-1] < runs[1][0]
    with pytest.raises(h.HistogramError, match="12 points are not a whole number of runs of 8 cells"):
        h.groups(h.sweep(0.7, 1.1, 12))


def test_a_runs_inputs_as_params_must_rise():
    assert h.params([0.7, 0.75]) == ".param vin_1=0.700000000\n.param vin_2=0.750000000\n"
    with pytest.raises(h.HistogramError, match="must rise"):
        h.params([0.75, 0.7])
    with pytest.raises(h.HistogramError, match="must rise"):
        h.params([0.7, 0.7])


def test_the_deck_holds_as_many_cells_as_the_module_gives_it_inputs():
    deck = (ROOT / h.DECK).read_text()
    cells = re.findall(r"^x(\d+) sup 0 vstart in\1 rst en cmp\1 adc8$", deck, re.M)
    assert [int(c) for c in cells] == list(range(1, h.CELLS + 1))
    assert sorted(set(re.findall(r"\{(vin_\d+)\}", deck))) == sorted(f"vin_{i}" for i in range(1, h.CELLS + 1))
    assert f"stop when v(cmp{h.CELLS}) > $&vstop" in deck
    assert f"print trip_{h.CELLS}" not in deck and "print t0\n" in deck


def log_text(t0=1e-7, trips=None, drop=None, extra=""):
    trips = trips if trips is not None else [t0 + (10 + i) / FCLK for i in range(h.CELLS)]
    lines = ["Note: a line ngspice writes", f"t0 = {t0:.12e}"]
    lines += [f"trip_{i} = {t:.12e}" for i, t in enumerate(trips, 1) if i != drop]
    return "\n".join(lines) + "\n" + extra


def test_a_runs_log_is_read_back():
    t0, trips = h.read_trips(log_text(), "run.log")
    assert t0 == 1e-7 and len(trips) == h.CELLS
    ns, codes = h.counts(t0, trips, FCLK)
    assert ns == pytest.approx([10 + i for i in range(h.CELLS)]) and codes[3] in (12, 13)


@pytest.mark.parametrize("text, words", [
    (log_text(drop=5), "no value for trip_5"),
    (log_text(extra="trip_9 = 1e-6\n").replace("trip_3 = ", "trip_3 = nan #"), "unparsed result line"),
    (log_text().replace("trip_2 = ", "tran1.trip_2 = "), "no value for trip_2"),
    (log_text(trips=[1e-7 + i * 1e-8 for i in range(h.CELLS)]), "cell 1 tripped at 1e-07 s, not after t0"),
])
def test_a_missing_garbled_or_early_trip_fails_naming_the_log(text, words):
    with pytest.raises(h.HistogramError, match=words):
        h.read_trips(text, "build/run_007/run.log")


def test_a_count_past_the_last_code_is_held_at_255():
    _, codes = h.counts(0.0, [300.5 / FCLK, 254.99 / FCLK, 0.2 / FCLK], FCLK)
    assert codes == [255, 254, 0]


def test_the_histogram_of_hand_codes():
    got = h.histogram([3, 3, 4, 4, 4, 5, 5, 6])
    assert (got["first"], got["last"], got["missing"]) == (3, 6, [])
    assert got["hits"] == {3: 2, 4: 3, 5: 2, 6: 1}
    assert got["mean"] == 2.5 and got["resolution"] == pytest.approx(0.4)
    assert got["dnl"] == pytest.approx({4: 0.2, 5: -0.2})
    assert got["worst"] == 4  # equal magnitudes: the lower code


@pytest.mark.parametrize("codes, worst, dnl", [
    ([3] + [4] * 4 + [5] + [6] * 2 + [7], 4, 4 / (7 / 3) - 1),
    ([3] + [4] + [5] * 4 + [6] * 2 + [7], 5, 4 / (7 / 3) - 1),
    ([3] + [4] * 3 + [5] * 3 + [6] * 1 + [7], 6, 1 / (7 / 3) - 1),
    ([3] + [4] * 1 + [5] * 3 + [6] * 3 + [7], 4, 1 / (7 / 3) - 1),
])
def test_the_largest_dnl_in_either_order_and_sign(codes, worst, dnl):
    got = h.histogram(codes)
    assert got["worst"] == worst and got["dnl"][worst] == pytest.approx(dnl)


def test_a_code_no_input_hits_is_missing_with_dnl_minus_one():
    got = h.histogram([3] * 2 + [4] * 2 + [6] * 4 + [7] * 2)
    assert got["missing"] == [5] and got["dnl"][5] == -1 and got["worst"] == 5


@pytest.mark.parametrize("drop, ok", [(1, False), (0, True)])
def test_a_mean_of_hits_just_under_two_fails(drop, ok):
    """1000 codes between the end codes, each hit twice (mean 2), serve; one hit fewer (mean
    1.999) fails."""
    codes = [0] + [k for k in range(1, 1001) for _ in range(2)] + [1001]
    codes.remove(500) if drop else None
    if ok:
        assert h.histogram(codes)["mean"] == 2
    else:
        with pytest.raises(h.HistogramError, match="1.999 inputs a code between codes 0 and 1001"):
            h.histogram(codes)


@pytest.mark.parametrize("codes", [[], [4, 4, 5], [4, 5, 5]])
def test_fewer_than_three_codes_fail(codes):
    with pytest.raises(h.HistogramError):
        h.histogram(codes)


def straight(points=64, lsb=2.27e-3, offset=0.3):
    vins = h.sweep(0.7, 1.1, points)
    return vins, [(v - 0.68) / lsb + offset for v in vins]


def test_a_straight_count_gives_the_hand_transitions_and_no_inl_or_dnl():
    vins, ns = straight()
    v = h.transitions(vins, ns)
    assert min(v) == math.floor(ns[0]) + 1 and max(v) == math.floor(ns[-1])
    assert all(v[k] == pytest.approx(0.68 + (k - 0.3) * 2.27e-3) for k in v)
    lsb, inl, dnl, _, _ = linearity_module().endpoint(v)
    assert lsb == pytest.approx(2.27e-3)
    assert max(map(abs, inl.values())) < 1e-9 and max(map(abs, dnl.values())) < 1e-9


def test_one_input_moved_gives_the_hand_inl():
    """Inputs on whole counts (n = 10 .. 20, one input a code) with input 15 placed 0.3 LSB
    high: transition 15 lies 0.3 LSB above the line; DNL +0.3 below it, -0.3 above it."""
    lsb = 2e-3
    vins = [0.7 + (k - 10 + (0.3 if k == 15 else 0.0)) * lsb for k in range(10, 21)]
    ns = [k + 0.0 for k in range(10, 21)]
    v = h.transitions(vins, [n - 1e-9 for n in ns[:1]] + ns[1:])
    _, inl, dnl, inl_k, dnl_k = linearity_module().endpoint(v)
    assert inl_k == 15 and inl[15] == pytest.approx(0.3)
    assert dnl[14] == pytest.approx(0.3) and dnl[15] == pytest.approx(-0.3) and dnl_k == 14


@pytest.mark.parametrize("bump", [0.0, -0.01])
def test_a_count_that_stays_or_falls_fails_naming_the_inputs(bump):
    vins, ns = straight(points=16)
    ns[8] = ns[7] + bump
    with pytest.raises(h.HistogramError, match=r"the count does not rise from vin = 0\.8\d+ V"):
        h.transitions(vins, ns)


@pytest.mark.parametrize("inl, dnl", [
    (ROWS["inl"]["max"] * 1.001, ROWS["dnl"]["max"] * 0.999),
    (ROWS["inl"]["max"] * 0.999, ROWS["dnl"]["max"] * 1.001),
])
def test_inl_and_dnl_are_printed_beside_the_rows_with_no_verdict(inl, dnl):
    lines = h.beside_rows(inl, dnl, LIMITS)
    assert lines == [f"inl: {inl:.4f} LSB; the row's limit: at most {ROWS['inl']['max']:g} LSB",
                     f"dnl: {dnl:.4f} LSB; the row's limit: at most {ROWS['dnl']['max']:g} LSB"]
    assert not any(w in line for line in lines for w in ("met", "MISS", "pass", "fail"))


def test_limits_without_the_rows_fail():
    with pytest.raises(h.HistogramError, match="no row inl"):
        h.beside_rows(0.1, 0.1, {"spec": [{"name": "dnl", "max": 0.25}]})


def test_the_report_names_the_figures():
    vins, ns = straight(points=1024)
    codes = [math.floor(n) for n in ns]
    hist, v = h.histogram(codes), h.transitions(vins, ns)
    lin = linearity_module().endpoint(v)
    beside = h.beside_rows(0.01, 0.02, LIMITS)
    text = h.report("Made by `make adc8-histogram` on commit abc1234.", 1024, 2, [20.0, 40.0] * 64, 1900.0, hist,
                    v, lin, beside, 0.7, 1.1)
    assert "128 runs x 8 cells, 30.0 s a run on average (least 20.0 s, run 1; longest 40.0 s, run 2" in text
    assert f"| codes hit | {codes[0]} to {codes[-1]}, {codes[-1] - codes[0] + 1} codes |" in text
    assert "| missing codes between them | none |" in text
    assert "- inl: 0.0100 LSB; the row's limit: at most 0.5 LSB" in text
