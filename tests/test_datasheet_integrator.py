# ==============================================================================
# test_datasheet_integrator.py   the integrator's datasheet sections
# ==============================================================================
"""The integrator's datasheet (bowgm.datasheet with the [datasheet] table of
designs/integrator/block.toml, and bowgm.blocks.integrator.datasheet_window).

Hand figures of the window (design review NR-1), at the locked conditions vstart 0.68 V, vhi
1.1 V, fclk 50 MHz, adc8's span_covered 250 codes and lsb 3.2 mV, the start error's limit 5 mV:
- with the comparator's worst delay 50 ns: least = (1.1 - 0.68 + 0.005) V / (250 / 50 MHz -
  50 ns) = 0.425 / 4.95 us = 0.0858586 V/us; largest = 3.2 mV x 50 MHz = 0.16 V/us.
- a corner at slope 0.1 V/us, start error 1 mV, delay 40 ns: code of vhi = (0.421 V / 0.1 V/us
  + 0.04 us) x 50 MHz = (4.21 + 0.04) x 50 = 212.5; LSB 0.1 V/us / 50 MHz = 2 mV.
"""
import json
import sys
import tomllib
from pathlib import Path

import pytest

from bowgm import datasheet
from bowgm.blocks import integrator
from bowgm.designs import load_block

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "integrator.limits.toml").read_text())
LEAST_50NS = 0.425 / 4.95
CORNERS = ("tt", "ss_hot", "ff_cold")


def rows_of(slopes, starts):
    """The signoff run's rows as read_run gives them: ramp_slope and start_error a corner."""
    return {"ramp_slope": [(c, v, "V/us", "layout") for c, v in zip(CORNERS, slopes)],
            "start_error": [(c, v, "mV", "layout") for c, v in zip(CORNERS, starts)]}


def spec_with(tmp_path, delays):
    """A copy of the integrator's spec file whose comparator sizing (in tmp_path) predicts
    DELAYS ({corner: (delay_vlo_ns, delay_vhi_ns)})."""
    cmp_sizing = tmp_path / "comparator.sizing.json"
    cmp_sizing.write_text(json.dumps({"predicted": {c: {"delay_vlo_ns": a, "delay_vhi_ns": b}
                                                    for c, (a, b) in delays.items()}}))
    text = (ROOT / "designs" / "integrator" / "spec.toml").read_text()
    old = 'comparator_sizing = "designs/comparator/comparator.sizing.json"'
    assert old in text
    spec = tmp_path / "spec.toml"
    spec.write_text(text.replace(old, f'comparator_sizing = "{cmp_sizing}"'))
    return spec


SIZING = json.loads((ROOT / "designs" / "integrator" / "integrator.sizing.json").read_text())


def window(tmp_path, slopes, starts, delays):
    return integrator.datasheet_window(SIZING, LIMITS, rows_of(slopes, starts), spec_with(tmp_path, delays))


def table_row(lines, corner):
    return next(line for line in lines if line.startswith(f"| {corner} |"))


def test_the_window_and_the_code_of_vhi_are_the_hand_figures(tmp_path):
    got = window(tmp_path, (0.1, 0.09, 0.15), (1.0, 1.0, 1.0),
                 {"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0), "ff_cold": (20.0, 25.0)})
    assert got["least"] == pytest.approx(LEAST_50NS, rel=1e-9)
    assert got["largest"] == pytest.approx(0.16, rel=1e-12)
    assert got["own"] == (0.084, 0.16)
    assert table_row(got["lines"], "tt").startswith("| tt | 0.1 | 1 | 40 | 212.5 | 2 |")
    assert got["points"] == [("tt", 0.1), ("ss_hot", 0.09), ("ff_cold", 0.15)]


@pytest.mark.parametrize("delays", [{"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0), "ff_cold": (20.0, 25.0)},
                                    {"tt": (30.0, 40.0), "ss_hot": (45.0, 50.0), "ff_cold": (25.0, 20.0)},
                                    {"tt": (50.0, 30.0), "ss_hot": (45.0, 20.0), "ff_cold": (20.0, 25.0)}])
def test_the_worst_delay_is_the_greatest_of_both_ends_in_either_order(tmp_path, delays):
    """50 ns at vlo or at vhi, at ss_hot or at tt: the least slope is 50 ns's; each corner's code
    of vhi takes that corner's greater delay."""
    got = window(tmp_path, (0.1, 0.09, 0.15), (1.0, 1.0, 1.0), delays)
    assert got["least"] == pytest.approx(LEAST_50NS, rel=1e-9)
    assert f"| {max(delays['tt']):g} | {(4.21 + max(delays['tt']) / 1000) * 50:.1f} |" in table_row(got["lines"], "tt")


@pytest.mark.parametrize("slope, inside", [(LEAST_50NS * 1.001, "yes"), (LEAST_50NS * 0.999, "no"),
                                           (0.16 * 0.999, "yes"), (0.16 * 1.001, "no")])
def test_a_slope_just_past_each_end_of_the_window_is_outside(tmp_path, slope, inside):
    """At the least slope with the start error at its 5 mV limit and the worst delay, the code of
    vhi is 250: just above it the corner is inside, just below it outside; likewise at 0.16."""
    got = window(tmp_path, (0.1, slope, 0.15), (1.0, 5.0, 1.0),
                 {"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0), "ff_cold": (20.0, 25.0)})
    assert table_row(got["lines"], "ss_hot").endswith(f"| {inside} |")


def test_a_code_of_vhi_past_250_is_outside_with_the_slope_inside(tmp_path):
    """A start error past its limit (20 mV) at a slope just inside the window: code of vhi
    (0.44 / 0.08600 us + 0.05 us) x 50 = 258.3, over span_covered's 250."""
    got = window(tmp_path, (0.1, 0.086, 0.15), (1.0, 20.0, 1.0),
                 {"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0), "ff_cold": (20.0, 25.0)})
    row = table_row(got["lines"], "ss_hot")
    assert "| 258.3 |" in row and row.endswith("| no |")


def test_a_corner_without_its_slope_fails_naming_row_and_corner(tmp_path):
    rows = rows_of((0.1, 0.09, 0.15), (1.0, 1.0, 1.0))
    rows["ramp_slope"] = rows["ramp_slope"][:2]
    delays = {"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0), "ff_cold": (20.0, 25.0)}
    with pytest.raises(ValueError, match="row ramp_slope: 0 figures at corner ff_cold"):
        integrator.datasheet_window(SIZING, LIMITS, rows, spec_with(tmp_path, delays))


def test_a_comparator_sizing_without_a_corners_delay_fails(tmp_path):
    with pytest.raises(ValueError, match="no predicted delay_vlo_ns and delay_vhi_ns at corner ff_cold"):
        window(tmp_path, (0.1, 0.09, 0.15), (1.0, 1.0, 1.0), {"tt": (40.0, 30.0), "ss_hot": (50.0, 45.0)})


def test_a_garbled_comparator_sizing_fails(tmp_path):
    spec = spec_with(tmp_path, {"tt": (1.0, 1.0)})
    (tmp_path / "comparator.sizing.json").write_text('{"predicted": {"tt"')
    with pytest.raises(Exception, match="comparator.sizing.json: cannot read"):
        integrator.datasheet_window(SIZING, LIMITS, rows_of((0.1, 0.09, 0.15), (1.0, 1.0, 1.0)), spec)


def test_the_writer_names_a_block_without_its_window_function():
    block = load_block("comparator")
    with pytest.raises(datasheet.DatasheetError, match="bowgm.blocks.comparator has no datasheet_window"):
        datasheet.block_window(block, {}, LIMITS, {})


def test_the_writer_wraps_the_blocks_failure(tmp_path):
    block = load_block("integrator")
    with pytest.raises(datasheet.DatasheetError, match="datasheet_window: row ramp_slope: 0 figures at corner tt"):
        datasheet.block_window(block, SIZING, LIMITS, {})


# ---- the [datasheet] table: corners of runs and plots, post, window ----------------------

def with_sheet(change):
    block = load_block("integrator")
    sheet = json.loads(json.dumps(block["datasheet"]))
    change(sheet)
    return dict(block, datasheet=sheet)


def test_the_integrators_sheet_reads():
    sheet = datasheet.load_sheet(load_block("integrator"))
    assert sheet["run"]["ramp"]["corners"] == list(CORNERS)
    assert [p["corner"] for p in sheet["plot"]] == list(CORNERS)
    assert all(p["repeats_row"] == "ramp_slope" for p in sheet["plot"])
    assert sheet["window"]["image"] == "integrator-slope-window.png"
    assert datasheet.corners_words(sheet) == "tt, ss_hot and ff_cold"
    # the blocks that name no corners plot at tt
    assert datasheet.corners_words(datasheet.load_sheet(load_block("comparator"))) == "tt"
    assert all(p["corner"] == "tt" for p in datasheet.load_sheet(load_block("ota"))["plot"])


@pytest.mark.parametrize("change, words", [
    (lambda s: s["plot"][1].update(corner="ff_hot"), r"'datasheet.plot\[1\].corner' 'ff_hot' is not a corner of run 'ramp'"),
    (lambda s: s["run"][0].update(corners=["ss_hot", "ff_cold"]), r"'datasheet.plot\[0\].corner' 'tt' is not a corner"),
    (lambda s: s["run"][0].update(corners="tt"), r"'datasheet.run\[0\].corners' must be a list of distinct"),
    (lambda s: s["run"][0].update(corners=["tt", "tt"]), r"'datasheet.run\[0\].corners' must be a list of distinct"),
    (lambda s: s["run"][0].update(corners=[]), r"'datasheet.run\[0\].corners' must be a list of distinct"),
    (lambda s: s["run"][0].update(post=3), r"'datasheet.run\[0\]': every value must be a text"),
    (lambda s: s["plot"][0].update(hlines="vlo"), r"'datasheet.plot\[0\].hlines' must be a list"),
    (lambda s: s["plot"][0].update(repeats_row=""), r"'datasheet.plot\[0\].repeats_row' must be a row's name"),
    (lambda s: s["window"].pop("ylabel"), "'datasheet.window' must hold exactly alt, image, row, title, ylabel"),
    (lambda s: s["window"].update(colour="green"), "'datasheet.window' must hold exactly"),
    (lambda s: s["window"].update(image="integrator-ramp-tt.png"), "integrator-ramp-tt.png drawn twice"),
    (lambda s: s["window"].update(image="img/w.png"), "'datasheet.window.image' must be a .png file name"),
])
def test_a_garbled_integrator_sheet_fails_naming_the_key(change, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.load_sheet(with_sheet(change))


def test_an_unknown_corner_of_a_run_fails_before_ngspice(tmp_path, monkeypatch):
    block = with_sheet(lambda s: s["run"][0].update(corners=["xx_cold", "tt", "ss_hot", "ff_cold"]))
    sheet = datasheet.load_sheet(block)
    monkeypatch.chdir(ROOT)
    with pytest.raises(datasheet.DatasheetError, match="run ramp: no corner named xx_cold"):
        datasheet.plot_runs(block, sheet, tmp_path / "none.spice", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# ---- the post script ----------------------------------------------------------------------

def post_script(tmp_path, body):
    path = tmp_path / "post.py"
    path.write_text("import sys\n" + body)
    return f"{sys.executable} {path}"


def test_a_post_scripts_figures_are_read(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    post = post_script(tmp_path, "print('chatter')\nprint('slope_vus = 0.1134')\nprint('folder = 1' if sys.argv[1] else '')\n")
    assert datasheet.run_post(post, run) == {"slope_vus": [0.1134], "folder": [1.0]}
    assert "slope_vus = 0.1134" in (run / "post.log").read_text()


def test_a_failing_post_script_fails_naming_it(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    post = post_script(tmp_path, "print('slope_vus = 0.1')\nsys.exit('ramp_fit.py: out never passes vhi')\n")
    with pytest.raises(datasheet.DatasheetError, match="(?s)exited 1: .*out never passes vhi"):
        datasheet.run_post(post, run)


def test_a_post_scripts_garbled_figure_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="unparsed result line: 'slope_vus = nan'"):
        datasheet.run_post(post_script(tmp_path, "print('slope_vus = nan')\n"), run)


def test_a_missing_post_script_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="exited 2"):
        datasheet.run_post(f"{sys.executable} {tmp_path / 'none.py'}", run)
    with pytest.raises(datasheet.DatasheetError, match="cannot start"):
        datasheet.run_post(str(tmp_path / "no-such-program"), run)


def test_ramp_fit_as_the_post_script_on_a_straight_ramp(tmp_path):
    """benches/integrator/ramp_fit.py as the datasheet runs it: a straight 0.1 V/us ramp from
    vstart at t0 = 1 us, 5 ns steps, gives its slope."""
    run = tmp_path / "run"
    run.mkdir()
    lines = ["time v(out)"]
    for k in range(1300):
        t = k * 5e-9
        lines.append(f"{t:.6e} {0.68 + max(0.0, t - 1e-6) * 0.1e6:.9e}")
    (run / "ramp_out.txt").write_text("\n".join(lines) + "\n")
    (run / "ramp_par.txt").write_text("t0_s = 1e-06\nvstart_v = 0.68\nvlo_v = 0.7\nvhi_v = 1.1\n")
    got = datasheet.run_post(f"{sys.executable} {ROOT / 'benches/integrator/ramp_fit.py'}", run)
    assert got["slope_vus"][0] == pytest.approx(0.1, rel=1e-6)
    assert abs(got["offset_mv"][0]) < 1e-6


# ---- the plot's run repeats the signoff run's slope ---------------------------------------

PLOT = {"repeats_row": "ramp_slope", "corner": "ss_hot", "image": "integrator-ramp-ss_hot.png"}
SIGNED = {"ramp_slope": [("tt", 0.1134, "V/us", "layout"), ("ss_hot", 0.0878, "V/us", "layout"),
                         ("ff_cold", 0.1508, "V/us", "layout")]}


def ramp_run(*slopes):
    return {"printed": {"slope_vus": list(slopes), "nonlin_mv": [0.01]}, "log": Path("run.log"), "table": None}


@pytest.mark.parametrize("slope, ok", [(0.0878 * 1.0099, True), (0.0878 * 1.0101, False),
                                       (0.0878 * 0.9901, True), (0.0878 * 0.9899, False),
                                       (0.1134, False)])
def test_the_runs_slope_against_the_signoff_runs_at_the_plots_corner(slope, ok):
    """Within 1% of ss_hot's figure each side passes, just past fails; tt's figure at ss_hot fails."""
    if ok:
        assert "0.0878 in the signoff run at ss_hot" in datasheet.repeat_note(PLOT, ramp_run(slope), SIGNED, LIMITS)
    else:
        with pytest.raises(datasheet.DatasheetError, match="is not row ramp_slope's ss_hot figure 0.0878"):
            datasheet.repeat_note(PLOT, ramp_run(slope), SIGNED, LIMITS)


@pytest.mark.parametrize("run, rows, words", [
    (ramp_run(), SIGNED, "0 values of slope_vus"),
    (ramp_run(0.0878, 0.0878), SIGNED, "2 values of slope_vus"),
    (ramp_run(0.0878), {"ramp_slope": SIGNED["ramp_slope"][:1]}, "0 figures at ss_hot"),
])
def test_a_missing_or_doubled_figure_of_the_repeat_fails(run, rows, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.repeat_note(PLOT, run, rows, LIMITS)


def test_a_repeat_of_no_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="repeats_row 'ramp_slop' is no row"):
        datasheet.repeat_note(dict(PLOT, repeats_row="ramp_slop"), ramp_run(0.0878), SIGNED, LIMITS)


# ---- the text -------------------------------------------------------------------------------

def test_the_extraction_is_the_configurations():
    assert datasheet.extraction(load_block("integrator")) == "C only: no wire resistance"
    assert datasheet.extraction(load_block("comparator")) == "R and C"


@pytest.mark.parametrize("config, words", [
    ('[[cell]]\nname = "integrator"\nparasitics = "r"\n', "parasitics 'r' is none of rc, c"),
    ('[[cell]]\nname = "ota"\n', "0 \\[\\[cell\\]\\] named integrator"),
    ('[[cell]\nname = "integrator"\n', "garbled"),
])
def test_a_configuration_without_the_cell_or_with_another_extraction_fails(tmp_path, config, words):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "integrator.toml").write_text(config)
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.extraction(load_block("integrator"), tmp_path)


def full_rows():
    rows = {}
    for i, spec in enumerate(LIMITS["spec"]):
        if spec.get("samples"):
            rows[spec["name"]] = [("tt, sigma of 30 samples", 2.2, spec["unit"], "layout")]
        elif spec["figure"].endswith(".area_um2"):
            rows[spec["name"]] = [("the bounding box of integrator", 11092.0, spec["unit"], "layout")]
        else:
            rows[spec["name"]] = [(c, 10 + i + j / 10, spec["unit"], "layout") for j, c in enumerate(CORNERS)]
    rows["ramp_slope"] = rows_of((0.1134, 0.0878, 0.1508), (1, 1, 1))["ramp_slope"]
    return rows


def test_the_integrators_text(tmp_path):
    block = load_block("integrator")
    sheet = datasheet.load_sheet(block)
    win = {"heading": "Slope against adc8's window", "lines": ["the window's lines"], "least": 0.0858,
           "largest": 0.16, "own": (0.084, 0.16), "points": []}
    parts = {"beyond": None, "proof": ["the proof's lines"]}
    got = datasheet.text(block, sheet, LIMITS, {"verdict": "PASS"}, full_rows(), SIZING, "RUN.", [], "OWN.", parts,
                         ["NOTE."], win).splitlines()
    assert any("extracted from the layout (C only: no wire resistance)" in line for line in got)
    assert any(line.startswith("Plots: tt, ss_hot and ff_cold, the same extracted netlist, the ramp bench's deck")
               for line in got)
    assert ("Load 100 fF on out; the ramp starts at vstart 0.68 V and must cross the converter's span vlo 0.7 V "
            "to vhi 1.1 V; the converter counts fclk = 50 MHz. A high-impedance source on vstart (a divider of about "
            "1 Mohm) fails the ramp_linearity row, because the OTA's input pair kicks vstart at wake-up and as rst "
            "falls.") in got
    assert "| vstart | input | the ramp's start, 0.68 V, from a source of at most 20 kohm |" in got
    assert "| ramp_slope | ramp.slope_vus | min 0.084, max 0.16 | V/us | 0.1134 | 0.0878 | 0.1508 | binding |" in got
    i = got.index("## Slope against adc8's window")
    assert got[i + 2:i + 5] == ["the window's lines", "", "![slope against adc8's window](img/integrator-slope-window.png)"]
    assert i < got.index("## Sizes") < got.index("## Proof") < got.index("## Plots")
    j = got.index("## Plots")
    assert got[j + 2:] == ["NOTE.", "", "![ramp at tt](img/integrator-ramp-tt.png)", "",
                           "![ramp at ss_hot](img/integrator-ramp-ss_hot.png)", "",
                           "![ramp at ff_cold](img/integrator-ramp-ff_cold.png)"]
    # a sheet with a window and no section is the writer's own fault: it fails
    with pytest.raises(datasheet.DatasheetError, match="without its section"):
        datasheet.text(block, sheet, LIMITS, {"verdict": "PASS"}, full_rows(), SIZING, "RUN.", [], "OWN.", parts)
