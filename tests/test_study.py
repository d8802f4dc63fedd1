"""bowgm/study.py: the study corners' composition, the specification's limits printed beside
the figures with no verdict, and the check of the own header against signoff's at tt. No
simulation here: `make study` runs the benches (every CI run calls it)."""
import pytest

from bowgm import spice, study
from bowgm.study import StudyError

LIMITS = {"kit": "sky130", "corner": [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"cload": 2e-12, "vcm": 0.9}},
    {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 125, "params": {"cload": 2e-12, "vcm": 0.9}},
]}
STUDY = [{"name": "ss_cold", "process": "ss", "study": True, "vdd": 1.62, "temp": -40.0}]


def test_study_corner_takes_the_specification_params_and_its_own_supply_and_temperature():
    corners = study.study_corners(LIMITS, STUDY)
    assert [c["name"] for c in corners] == ["tt", "ss_cold"]
    cold = corners[1]
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 1.62, -40.0)
    assert cold["params"] == {"cload": 2e-12, "vcm": 0.9}


def test_study_header_names_the_ss_files_the_temperature_and_the_params():
    head = spice.header("sky130", study.study_corners(LIMITS, STUDY)[1])
    assert "parameters_fet_ss.spice" in head and "parameters_res_nom.spice" in head
    assert ".temp -40.0" in head and ".param vdd=1.62" in head and ".param vcm=0.9" in head


def test_corners_with_different_params_fail():
    bad = {"kit": "sky130", "corner": [dict(LIMITS["corner"][0]),
                                       dict(LIMITS["corner"][1], params={"cload": 1e-12, "vcm": 0.9})]}
    with pytest.raises(StudyError, match="params differ"):
        study.study_corners(bad, STUDY)


def test_a_corner_without_params_fails():
    bad = {"kit": "sky130", "corner": [{k: v for k, v in LIMITS["corner"][0].items() if k != "params"}]}
    with pytest.raises(StudyError, match="no params"):
        study.study_corners(bad, STUDY)


def test_limit_texts_read_min_and_max_and_a_row_without_figure_or_limit_fails():
    got = study.limit_texts({"spec": [{"name": "a", "figure": "loop.pm_deg", "min": 55},
                                      {"name": "b", "figure": "supply.ipd_na", "max": 100},
                                      {"name": "c", "figure": "x.y", "min": 1, "max": 2.5}]})
    assert got == {"loop.pm_deg": ">= 55", "supply.ipd_na": "<= 100", "x.y": ">= 1 <= 2.5"}
    with pytest.raises(StudyError, match="names no figure"):
        study.limit_texts({"spec": [{"name": "a", "min": 1}]})
    with pytest.raises(StudyError, match="neither min nor max"):
        study.limit_texts({"spec": [{"name": "a", "figure": "x.y"}]})


def test_every_study_figure_with_a_row_names_a_row_of_the_locked_specification():
    rows = study.limit_texts(spice.load_limits("signoff/ota.limits.toml"))
    assert set(study.ROW_FIGURE.values()) <= set(rows)


def study_report(ipd_hot):
    corners = study.study_corners(LIMITS, STUDY + [{"name": "ff_hot", "process": "ff", "vdd": 1.62, "temp": 125.0}])
    names = [f"{b}.{n}" for b, ns in study.BENCHES.items() for n in ns]
    figures = {c["name"]: {n: 1.0 for n in names} for c in corners}
    figures["ff_hot"]["supply.ipd_na"] = ipd_hot
    texts = study.limit_texts(spice.load_limits("signoff/ota.limits.toml"))
    return study.report(corners, figures, texts, [(True, "own against signoff")], "Made by `make study` on commit abc1234.")


def test_report_prints_limits_beside_the_figures_with_no_verdict():
    """Figures past the limit and inside it read alike: no yes, no, inside or outside."""
    for ipd in (377.7, 0.5):
        text = study_report(ipd)
        row = next(line for line in text.splitlines() if line.startswith("| supply.ipd_na "))
        assert row == f"| supply.ipd_na | 1 | 1 | {ipd:.4g} | <= 100 |"
        cells = {c.strip() for line in text.splitlines() if line.startswith("| ") for c in line.strip("|").split("|")}
        assert not cells & {"yes", "no", "-, -", "yes, yes", "yes, no"}
        assert "inside" not in text


def test_report_gives_the_ff_hot_power_down_current_and_its_run():
    text = study_report(377.7)
    assert "Power-down current at ff_hot (ff, 1.62 V, 125 C): supply.ipd_na = 377.7 nA." in text
    assert "Made by `make study` on commit abc1234." in text


THEIRS = {"loop.gain_db": 73.48, "loop.ugf_mhz": 9.965, "loop.pm_deg": 67.98, "supply.idd_ua": 54.95}


def test_composition_agrees_when_equal():
    assert all(ok for ok, _ in study.composition_check(dict(THEIRS), THEIRS))


@pytest.mark.parametrize("name,factor", [("loop.ugf_mhz", 1.006), ("loop.ugf_mhz", 0.994),
                                         ("supply.idd_ua", 1.006), ("supply.idd_ua", 0.994)])
def test_composition_just_past_half_a_percent_fails_in_both_senses(name, factor):
    own = dict(THEIRS, **{name: THEIRS[name] * factor})
    checks = dict(zip([n for n, _, _ in study.COMPOSITION], study.composition_check(own, THEIRS)))
    assert not checks[name][0]
    # and the same pair the other way round
    back = dict(zip([n for n, _, _ in study.COMPOSITION], study.composition_check(THEIRS, own)))
    assert not back[name][0]


def test_composition_gain_just_past_and_just_inside_005_db():
    for delta, ok in ((0.051, False), (0.049, True)):
        own = dict(THEIRS, **{"loop.gain_db": THEIRS["loop.gain_db"] + delta})
        assert study.composition_check(own, THEIRS)[0][0] is ok
        assert study.composition_check(THEIRS, own)[0][0] is ok


def test_composition_with_a_missing_figure_fails():
    own = {k: v for k, v in THEIRS.items() if k != "loop.pm_deg"}
    with pytest.raises(StudyError, match="loop.pm_deg"):
        study.composition_check(own, THEIRS)


def test_a_missing_bench_deck_fails_naming_it(tmp_path):
    with pytest.raises(spice.SpiceError, match="nosuch.sp"):
        spice.deck_body(tmp_path / "nosuch.sp")
