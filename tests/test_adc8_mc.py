"""make adc8-mc's reading and arithmetic (bowgm/adc8_mc.py) on hand sample logs, without signoff.

- Samples read back from tt_sample_i/run.log; a missing log, a missing or garbled figure, a
  code that is no whole number and a sample with a range flag set fail naming the sample.
- Mean and standard deviation (n - 1) of hand values; fewer than two samples fail.
- The stretch row's limit printed beside a sigma just under and just over it, with no verdict.
- The report: the first 30 samples beside all of them, the short form said as such.
"""
import math
import tomllib
from pathlib import Path

import pytest

from bowgm import adc8_mc as mc

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())


def sample_log(code=99, n=99.4, over=0, under=0, drop=None):
    figures = {"time_us": 4.78, "code_hi": 188, "code_mid": code, "over_mid": over, "under_mid": under,
               "time_mid_us": 3.04, "n_mid": n}
    return "\n".join(f"{k} = {v:.7e}" for k, v in figures.items() if k != drop) + "\n"


def write_samples(folder, logs):
    for i, text in enumerate(logs, 1):
        d = folder / f"tt_sample_{i}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(text)
    return folder


def test_samples_are_read_back(tmp_path):
    write_samples(tmp_path, [sample_log(99, 99.4), sample_log(101, 101.7)])
    assert mc.read_samples(tmp_path, 2) == [{"code_mid": 99, "n_mid": 99.4}, {"code_mid": 101, "n_mid": 101.7}]


@pytest.mark.parametrize("logs, words", [
    ([sample_log()], "tt_sample_2/run.log: no log for sample 2"),
    ([sample_log(), sample_log(drop="n_mid")], "no value for n_mid"),
    ([sample_log(), sample_log().replace("code_mid = ", "code_mid = x")], "unparsed result line"),
    ([sample_log(), sample_log(code=99.5)], "code_mid = 99.5 is no code"),
    ([sample_log(), sample_log(over=1)], "sample 2 out of range"),
    ([sample_log(under=1), sample_log()], "sample 1 out of range"),
])
def test_a_missing_garbled_or_out_of_range_sample_fails_naming_it(tmp_path, logs, words):
    write_samples(tmp_path, logs)
    with pytest.raises(mc.McError, match=words):
        mc.read_samples(tmp_path, 2)


def test_mean_and_sigma_of_hand_values():
    mean, sigma = mc.stats([97, 99, 101])
    assert mean == 99 and sigma == 2.0
    assert mc.stats([101, 99, 97]) == (mean, sigma)


@pytest.mark.parametrize("values", [[], [99]])
def test_fewer_than_two_samples_fail(values):
    with pytest.raises(mc.McError, match="no sigma"):
        mc.stats(values)


@pytest.mark.parametrize("sigma", [1.999, 2.001])
def test_the_stretch_row_is_printed_beside_the_sigma_with_no_verdict(sigma):
    limit = mc.row_limit(LIMITS)
    assert limit == 2
    words = mc.beside_row(sigma, limit, 300)
    assert words == (f"stretch row mid_code_sigma: at most 2 code over 30 samples; the 300 samples' sigma: "
                     f"{sigma:.3f} code")
    assert not any(w in words for w in ("meet", "met", "MISS", "pass", "fail"))


def test_limits_without_the_row_fail():
    with pytest.raises(mc.McError, match="no row mid_code_sigma"):
        mc.row_limit({"spec": [{"name": "dnl", "max": 0.25}]})


def test_the_report_gives_the_first_30_beside_all():
    got = [{"code_mid": 98 + (i % 5) - 2, "n_mid": 98.5 + (i % 5) - 2} for i in range(300)]
    text, mean, sigma, _, _ = mc.report("Made by x.", ["signoff", "sim"], 300, 2, 1806.0, got, 2.0)
    codes = [s["code_mid"] for s in got]
    assert mean == pytest.approx(98) and sigma == pytest.approx(math.sqrt(sum((c - 98) ** 2 for c in codes) / 299))
    assert "| samples | 300 | 30 |" in text
    assert "Time: 301 runs (300 samples and the tt run) in 1806 s, 2 at once: 12.0 s a run." in text
    assert "| samples | 60 | 60 | 60 | 60 | 60 |" in text
    assert "short form" not in text


def test_a_short_run_says_so():
    got = [{"code_mid": 97 + i % 3, "n_mid": 97.5 + i % 3} for i in range(20)]
    text = mc.report("Made by x.", ["signoff", "sim"], 20, 2, 130.0, got, 2.0)[0]
    assert "A short form: 20 samples, not 300" in text
    assert "| samples | 20 | as all |" in text
