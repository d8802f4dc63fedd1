"""The sizer's judge (bowgm/size.py: needs_of, cm_low_max, judge) on synthetic predictions, no
tables and no ngspice.

Rows and corners are those of signoff/ota.limits.toml; the margins are those of designs/ota/spec.toml,
written here as read_spec() gives them. Each row the judge reads is set just past its margin at
one corner with the others inside (it must be refused, naming the row and that corner), and
just inside (it must pass); two corners past by unequal amounts, in both orders, must name the
worse one, so that a worst picked with min in place of max (or the reverse) fails.
Every case goes through missed() and row_line(), the only places that read the refusal's form.
"""
import copy
import math
import re
from pathlib import Path

import pytest

from bowgm import size, spice
from bowgm.blocks import ota

ROOT = Path(__file__).resolve().parent.parent
LIMITS = spice.load_limits(ROOT / "signoff" / "ota.limits.toml")
ROWS = {r["name"]: r for r in LIMITS["spec"]}
CORNERS = LIMITS["corner"]
NAMES = [c["name"] for c in CORNERS]
# The margins of designs/ota/spec.toml, as read_spec() gives them (fractions for %, V for mV).
SPEC = {"unity_gain_freq": 0.20, "slew_rate": 0.30, "supply_current": 0.15, "phase_margin": 5.0,
        "dc_gain": 6.0, "cmir": 0.050, "input_noise": 0.35, "offset_sigma": 0.20,
        "margin_text": {"unity_gain_freq": "20 %", "slew_rate": "30 %", "supply_current": "15 %",
                        "phase_margin": "5 deg", "dc_gain": "6 dB", "cmir": "50 mV", "input_noise": "35 %",
                        "offset_sigma": "20 %"}}
# Every figure inside its margin, unequal between corners.
INSIDE = {
    "tt": {"idd_ua": 55.0, "slew_rise_vus": 7.5, "slew_fall_vus": 7.4, "gain_db": 73.2, "pm_deg": 74.3,
           "ugf_mhz": 9.9, "cmir_low_v": 0.60, "cmir_high_v": 1.52, "vn_thermal_nv": 20.1, "vos_sigma_mv": 2.3},
    "ss_hot": {"idd_ua": 43.0, "slew_rise_vus": 5.2, "slew_fall_vus": 5.1, "gain_db": 73.5, "pm_deg": 75.6,
               "ugf_mhz": 6.4, "cmir_low_v": 0.58, "cmir_high_v": 1.39, "vn_thermal_nv": 29.6, "vos_sigma_mv": 2.6},
    "ff_cold": {"idd_ua": 73.0, "slew_rise_vus": 11.2, "slew_fall_vus": 11.1, "gain_db": 72.8, "pm_deg": 71.2,
                "ugf_mhz": 15.1, "cmir_low_v": 0.62, "cmir_high_v": 1.69, "vn_thermal_nv": 14.4, "vos_sigma_mv": 2.1},
}
# (words that name the row in the refusal, predicted figure, just past its margin, just inside)
JUDGED = [
    (("supply_current",), "idd_ua", 85.01, 84.99),                        # max 100 uA less 15 %: 85 uA
    (("slew_rate", "slew_rise_vus"), "slew_rise_vus", 3.899, 3.901),      # min 3 V/us plus 30 %: 3.9 V/us
    (("slew_rate", "slew_fall_vus"), "slew_fall_vus", 3.899, 3.901),
    (("dc_gain",), "gain_db", 65.99, 66.01),                              # min 60 dB plus 6 dB
    (("phase_margin",), "pm_deg", 59.99, 60.01),                          # min 55 deg plus 5 deg
    (("unity_gain_freq",), "ugf_mhz", 5.999, 6.001),                      # min 5 MHz plus 20 %
    (("cmir_low",), "cmir_low_v", 0.6501, 0.6499),                        # vlo 0.7 V less 50 mV
    (("cmir_high",), "cmir_high_v", 1.1499, 1.1501),                      # vhi 1.1 V plus 50 mV
    (("input_noise",), "vn_thermal_nv", 32.51, 32.49),                    # max 50 nV/rtHz less 35 %
]
IDS = [" ".join(words) for words, *_ in JUDGED]


def judged(pred, lowest=None):
    """size.judge() on the synthetic inputs, with the needs that size.needs_of() derives from
    the limits file's rows and SPEC's margins; lowest: the lowest input common mode in use."""
    needs = size.needs_of(SPEC, LIMITS["spec"], ota)
    low = size.cm_low_max(SPEC, CORNERS, lowest or {})
    return size.judge(needs, CORNERS, pred, low, SPEC["cmir"], SPEC["margin_text"]["cmir"], ota.HINTS)


def missed(pred, lowest=None):
    """[] when every row holds, else the lines of the refusal's text."""
    fails = judged(pred, lowest)
    return size.fail_text(fails).splitlines() if fails else []


def row_line(lines, words):
    """The one line of a refusal that holds all of words (the row's name)."""
    hits = [line for line in lines if all(w in line for w in words)]
    assert len(hits) == 1, (words, lines)
    return hits[0]


def corners_named(line):
    return {name for name in NAMES if re.search(rf"\b{name}\b", line)}


def with_figure(**at):
    """INSIDE with pred[corner][key] = value for each corner=(key, value)."""
    pred = copy.deepcopy(INSIDE)
    for corner, (key, value) in at.items():
        pred[corner][key] = value
    return pred


def test_inputs_as_the_limits_file_holds_them():
    assert NAMES == ["tt", "ss_hot", "ff_cold"]
    for c in CORNERS:
        assert (c["params"]["vlo"], c["params"]["vhi"]) == (0.7, 1.1)
    assert missed(INSIDE) == []


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("words, key, past, inside", JUDGED, ids=IDS)
def test_just_past_the_margin_at_one_corner_is_refused(words, key, past, inside, corner):
    lines = missed(with_figure(**{corner: (key, past)}))
    assert corners_named(row_line(lines, words)) == {corner}, lines
    assert set().union(*map(corners_named, lines)) == {corner}, lines


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("words, key, past, inside", JUDGED, ids=IDS)
def test_just_inside_the_margin_passes(words, key, past, inside, corner):
    assert missed(with_figure(**{corner: (key, inside)})) == []


@pytest.mark.parametrize("worse, other", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
@pytest.mark.parametrize("words, key, past, inside", JUDGED, ids=IDS)
def test_the_worse_of_two_corners_past_is_named(words, key, past, inside, worse, other):
    further = past + 5 * (past - inside)
    lines = missed(with_figure(**{worse: (key, further), other: (key, past)}))
    assert worse in corners_named(row_line(lines, words)), lines


@pytest.mark.parametrize("past_at, inside_at", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
@pytest.mark.parametrize("words, key, past, inside", JUDGED, ids=IDS)
def test_one_corner_past_one_inside_in_both_orders(words, key, past, inside, past_at, inside_at):
    lines = missed(with_figure(**{past_at: (key, past), inside_at: (key, inside)}))
    assert corners_named(row_line(lines, words)) == {past_at}, lines


def test_every_row_past_is_listed():
    """All seven rows past at once, spread over the corners: each is named with its corner."""
    at = ["tt", "ss_hot", "ff_cold"]
    pred = copy.deepcopy(INSIDE)
    for i, (words, key, past, inside) in enumerate(JUDGED):
        pred[at[i % 3]][key] = past
    lines = missed(pred)
    for i, (words, key, past, inside) in enumerate(JUDGED):
        assert corners_named(row_line(lines, words)) == {at[i % 3]}, lines


@pytest.mark.parametrize("garble", ["missing corner", "extra corner", "missing figure", "nan", "inf", "text"])
def test_garbled_predictions_are_refused(garble):
    pred = copy.deepcopy(INSIDE)
    if garble == "missing corner":
        del pred["ss_hot"]
    elif garble == "extra corner":
        pred["ss_cold"] = dict(INSIDE["tt"])
    elif garble == "missing figure":
        del pred["ff_cold"]["idd_ua"]
    else:
        pred["ss_hot"]["pm_deg"] = {"nan": math.nan, "inf": math.inf, "text": "75"}[garble]
    with pytest.raises(size.SizeError):
        judged(pred)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lowest_input_common_mode_in_use_sets_the_bottom(corner):
    """With a lowest input common mode of 0.68 V (the integrator's vstart), the lower CMIR
    bound must stay under 0.68 - 0.05 = 0.63 V: 0.6301 V is refused, 0.6299 V passes."""
    lowest = {c: 0.68 for c in NAMES}
    lines = missed(with_figure(**{corner: ("cmir_low_v", 0.6301)}), lowest)
    assert corners_named(row_line(lines, ("cmir_low",))) == {corner}, lines
    assert missed(with_figure(**{corner: ("cmir_low_v", 0.6299)}), lowest) == []


def test_two_rows_past_are_both_listed_in_both_orders():
    """Two failing rows, each the worse in one order of the corners: both are listed."""
    for a, b in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        pred = with_figure(**{a: ("gain_db", 65.0), b: ("idd_ua", 90.0)})
        lines = missed(pred)
        assert corners_named(row_line(lines, ("dc_gain",))) == {a}
        assert corners_named(row_line(lines, ("supply_current",))) == {b}


def test_offset_is_judged_at_the_typical_corner_only():
    """offset_sigma (30 samples at tt) needs 3 mV less 20 %: 2.401 mV at tt is refused,
    2.399 passes; 2.401 at ss_hot or ff_cold is not judged (signoff samples at tt only)."""
    lines = missed(with_figure(tt=("vos_sigma_mv", 2.401)))
    assert corners_named(row_line(lines, ("offset_sigma",))) == {"tt"}, lines
    assert missed(with_figure(tt=("vos_sigma_mv", 2.399))) == []
    assert missed(with_figure(ss_hot=("vos_sigma_mv", 2.401), ff_cold=("vos_sigma_mv", 9.0))) == []
