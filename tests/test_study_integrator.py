"""bowgm/study_integrator.py and its decks (benches/integrator/headroom.sp, ota_gain.sp): the
study's corners, the reading of signoff's values and of the post script, the two second
computations of the header (a case just past each tolerance, either side), the report (a
missing figure fails, naming it), and the decks at tt on the integrator's schematic (make
pytest builds it) and on a stand-in without the OTA, which must fail."""
import sys
import tomllib
from pathlib import Path

import pytest

from bowgm import spice
from bowgm import study_integrator as si
from bowgm.study_integrator import StudyError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "integrator.limits.toml").read_text())
OTA_LIMITS = tomllib.loads((ROOT / "signoff" / "ota.limits.toml").read_text())


def test_the_hot_corners_are_ff_cold_then_ff_198_v_125_c_with_low_and_nominal_passives():
    base, low, nom = si.hot_corners(LIMITS)
    assert base["name"] == "ff_cold" and base["temp"] == -40
    for c in (low, nom):
        assert (c["process"], c["vdd"], c["temp"]) == ("ff", 1.98, 125.0)
        assert c["params"] == base["params"]
    assert (low["res"], low["cap"]) == ("low", "low") and "res" not in nom and "cap" not in nom
    assert low["name"] == "ff_1.98V_125C_rc_low" and nom["name"] == "ff_1.98V_125C_rc_nom"
    head = spice.header("sky130", low)
    assert "parameters_res_low.spice" in head and ".temp 125.0" in head and ".param vdd=1.98" in head
    assert "parameters_res_nom.spice" in spice.header("sky130", nom)


def test_at_vcm_moves_vstart_only():
    tt = spice.corner_of(LIMITS, "tt")
    moved = si.at_vcm(tt, 0.9)
    assert moved["params"] == dict(tt["params"], vstart=0.9) and tt["params"]["vstart"] == 0.68
    assert moved["name"] == "tt_vcm_0.9" and moved["process"] == "tt"


def test_corners_whose_params_differ_fail():
    bad = {"corner": [LIMITS["corner"][0], dict(LIMITS["corner"][1], params={"vstart": 0.7})]}
    with pytest.raises(StudyError, match="params are missing or differ"):
        si.shared_params(bad, "x.toml")


# ---- signoff's values.csv ---------------------------------------------------------------

def row(where, value, name="ramp_slope"):
    return {"row": name, "where": where, "value": value, "unit": "V/us", "netlist": "schematic"}


def test_the_figure_at_the_condition_is_picked():
    found = [row("ff_cold", 0.1516), row("ff_cold temp=125.0", 0.15156), row("ff_cold temp=27", 0.1514),
             row("ff_cold temp=125.0", 0.52, "start_error")]
    assert si.pick(found, "ramp_slope", "ff_cold", {"temp": 125.0}, "v.csv") == 0.15156


@pytest.mark.parametrize("found, words", [
    ([row("ff_cold", 0.1516)], "0 figures of ramp_slope at ff_cold temp=125"),
    ([row("ff_cold temp=125", 0.1516), row("ff_cold temp=125.0", 0.1517)], "2 figures"),
    ([row("tt temp=125", 0.1516)], "0 figures"),
])
def test_no_figure_or_two_at_the_condition_fail(found, words):
    with pytest.raises(StudyError, match=words):
        si.pick(found, "ramp_slope", "ff_cold", {"temp": 125.0}, "v.csv")


def test_a_garbled_where_fails():
    with pytest.raises(Exception, match="unparsed"):
        si.pick([row("ff_cold temp=hot", 0.15)], "ramp_slope", "ff_cold", {"temp": 125.0}, "v.csv")


# ---- the post script ----------------------------------------------------------------------

def script(tmp_path, body):
    path = tmp_path / "post.py"
    path.write_text("import sys\n" + body)
    return str(path)


def test_the_post_scripts_figures_are_read(tmp_path):
    post = script(tmp_path, "print('slope_vus = 0.15')\nprint('nonlin_mv = 0.01')\n")
    assert si.post_figures(post, tmp_path, ("slope_vus", "nonlin_mv")) == {"slope_vus": 0.15, "nonlin_mv": 0.01}
    assert "slope_vus = 0.15" in (tmp_path / "post.log").read_text()


@pytest.mark.parametrize("body, words", [
    ("print('slope_vus = 0.15')\n", "no value for nonlin_mv"),
    ("print('slope_vus = 0.15')\nprint('nonlin_mv = n/a')\n", "unparsed result line"),
    ("sys.exit('ramp_fit.py: out never passes vhi')\n", "exited 1: ramp_fit.py: out never passes vhi"),
])
def test_a_missing_garbled_or_failed_figure_fails(tmp_path, body, words):
    with pytest.raises(StudyError, match=words):
        si.post_figures(script(tmp_path, body), tmp_path, ("slope_vus", "nonlin_mv"))


# ---- the second computations --------------------------------------------------------------

@pytest.mark.parametrize("own, theirs, ok", [(69.32 + 0.049, 69.32, True), (69.32 + 0.051, 69.32, False),
                                             (69.32, 69.32 + 0.049, True), (69.32, 69.32 + 0.051, False)])
def test_the_gain_check_just_inside_and_past_either_side(own, theirs, ok):
    assert si.checks(own, theirs, 0.15, 0.15)[0][0] is ok


@pytest.mark.parametrize("own, ok", [(0.15 * 1.00099, True), (0.15 * 1.00101, False),
                                     (0.15 * 0.99901, True), (0.15 * 0.99899, False)])
def test_the_slope_check_just_inside_and_past_either_side(own, ok):
    assert si.checks(69.0, 69.0, own, 0.15)[1][0] is ok


# ---- the report -----------------------------------------------------------------------------

def figures():
    head = {"vtail_v": 0.2289, "vds7_v": 0.2287, "vdsat7_v": 0.1004, "headroom7_mv": 128.3, "id7_ua": 9.15,
            "vout_v": 0.68}
    gain = {"vout_v": 0.68, "gain_db": 69.47}
    return {c: {"headroom": dict(head), "headroom_vcm": dict(head, headroom7_mv=314.2), "gain": dict(gain),
                "gain_vcm": dict(gain, gain_db=69.32)} for c in si.CORNERS}


def hot():
    ramp = {"slope_vus": 0.151562, "nonlin_mv": 0.0126, "start_mv": 0.52, "offset_mv": -0.52}
    return [(c, dict(ramp)) for c in si.hot_corners(LIMITS)]


CROSS = [(True, "gain agrees"), (True, "slope agrees")]


def test_the_report_gives_every_figure_and_the_runs():
    text = si.report(LIMITS, OTA_LIMITS, figures(), hot(), CROSS, "Made by `make study-integrator` on commit abc1234.",
                     ["signoff sim a", "signoff sim b"]).splitlines()
    assert "Made by `make study-integrator` on commit abc1234." in text
    assert "| headroom7_mv = vds7 - vdsat7, at 0.68 V | 128.3 | 128.3 | 128.3 | - |" in text
    assert "| gain_db at 0.68 V | 69.47 | 69.47 | 69.47 | the OTA's dc_gain >= 60 dB, judged at vcm 0.9 V |" in text
    assert "| ff_1.98V_125C_rc_low | 125 | low | 0.15156 | 0.0126 | 0.52 | -0.52 |" in text
    assert "| ff_cold | -40 | low | 0.15156 | 0.0126 | 0.52 | -0.52 |" in text
    assert "| ff_1.98V_125C_rc_nom | ff | 1.98 | 125 | nom | nom |" in text
    assert "- agrees: slope agrees" in text
    assert not any("verdict" in line.lower() and "no verdict" not in line.lower() for line in text)


@pytest.mark.parametrize("corner, part, name", [("ss_hot", "headroom", "vdsat7_v"), ("ff_cold", "gain", "gain_db"),
                                                ("tt", "headroom_vcm", "headroom7_mv")])
def test_a_missing_figure_fails_naming_it(corner, part, name):
    got = figures()
    del got[corner][part][name]
    with pytest.raises(StudyError, match=f"no figure {name} of {part} at {corner}"):
        si.report(LIMITS, OTA_LIMITS, got, hot(), CROSS, "made", ["a", "b"])


def test_a_missing_ramp_figure_fails_naming_it():
    h = hot()
    del h[2][1]["slope_vus"]
    with pytest.raises(StudyError, match="no figure slope_vus of the ramp at ff_1.98V_125C_rc_nom"):
        si.report(LIMITS, OTA_LIMITS, figures(), h, CROSS, "made", ["a", "b"])


def test_a_limits_file_without_the_row_fails():
    ota = dict(OTA_LIMITS, spec=[s for s in OTA_LIMITS["spec"] if s["name"] != "dc_gain"])
    with pytest.raises(StudyError, match="no row dc_gain"):
        si.report(LIMITS, ota, figures(), hot(), CROSS, "made", ["a", "b"])


# ---- the decks ----------------------------------------------------------------------------

def test_the_decks_at_tt_on_the_schematic(tmp_path, monkeypatch):
    """The integrator's schematic (make pytest builds it): every figure printed, the headroom
    the difference of the two it is made of, out and the OTA's output at vstart, the tail node
    M7's drain within the drain's series resistance (1 mV)."""
    monkeypatch.chdir(ROOT)
    tt = spice.corner_of(LIMITS, "tt")
    h = si.run_one(LIMITS["kit"], tt, "benches/integrator/headroom.sp", si.HEADROOM, tmp_path / "h", si.NETLIST)
    assert h["headroom7_mv"] == pytest.approx((h["vds7_v"] - h["vdsat7_v"]) * 1e3, abs=0.01)
    assert abs(h["vtail_v"] - h["vds7_v"]) < 1e-3 and abs(h["vout_v"] - 0.68) < 2e-3
    g = si.run_one(LIMITS["kit"], tt, "benches/integrator/ota_gain.sp", si.GAIN, tmp_path / "g", si.NETLIST)
    assert abs(g["vout_v"] - 0.68) < 2e-3 and g["gain_db"] > 0
    assert (tmp_path / "h" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_the_headroom_deck_on_an_integrator_without_the_ota_fails(tmp_path, monkeypatch):
    """An integrator of one resistor from vstart to out has no xxota.xm7: the readout fails,
    and no figure is returned."""
    monkeypatch.chdir(ROOT)
    net = tmp_path / "no-ota.spice"
    net.write_text("* integrator without its OTA\n.subckt integrator vdd vss vstart rst out en\n"
                   "rout vstart out 1k\n.ends\n")
    tt = spice.corner_of(LIMITS, "tt")
    with pytest.raises(spice.SpiceError, match="ngspice error: .*xint.xxota"):
        si.run_one(LIMITS["kit"], tt, "benches/integrator/headroom.sp", si.HEADROOM, tmp_path / "h", net)


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert si.main() == 1
