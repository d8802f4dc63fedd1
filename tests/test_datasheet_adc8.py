# ==============================================================================
# test_datasheet_adc8.py   adc8's datasheet sections
# ==============================================================================
"""adc8's datasheet (bowgm.datasheet with the [datasheet] table of designs/adc8/block.toml, and
bowgm.blocks.adc8: error_power, enob, walden_pj, datasheet_converter).

Hand figures (L the line's LSB, codes k = k_a .. k_b between the end transitions, N of them):
- An ideal transfer (INL 0 at every transition): P = (1/N) sum [(1/2)^3 + (1/2)^3]/3 = 1/12
  LSB^2, the quantisation noise; ENOB = log2((vhi - vlo)/L): 400 mV over 2 mV is log2(200)
  = 7.6439 bits.
- Two codes, transitions 0, 1.5 and 2 (L = 1, INL 0, 0.5, 0): code 0 spans 0 to 1.5 around
  its centre 0.5, integral (0.5^3 + 1^3)/3 = 0.375; code 1 spans 1.5 to 2 around 1.5,
  0.5^3/3 = 0.041667; P = 0.416667/2 = 0.208333. Over a span of 2: ENOB = log2(2 /
  sqrt(12 x 0.208333)) = log2(2 / sqrt(2.5)) = 0.33903.
- Codes alternately 1 + d and 1 - d wide (DNL +-d, INL 0 and d in turn), N even: each pair
  adds (1/2)^3 + (1/2 + d)^3 + (1/2 - d)^3 + (1/2)^3 = 1/2 + 3 d^2, so P = 1/12 + d^2/2;
  d = 0.2: 0.1033333.
- Walden: 1 nJ at 10 bits is 1000 pJ / 1024 = 0.9765625 pJ a step.
The conversion section on the linearity bench's synthetic outputs (tests/cases/
linearity_cases.py): a straight ramp's figures repeat rows equal to them, and a row 2e-6 off
(just past REPEAT_REL = 1e-6) fails; a corner without its folder, and a row without its figure,
fail.
"""
import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

from bowgm import datasheet
from bowgm.blocks import adc8
from bowgm.designs import load_block

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import linearity_cases as cases  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "adc8.limits.toml").read_text())
SIZING = json.loads((ROOT / "designs" / "adc8" / "adc8.sizing.json").read_text())
CORNERS = ("tt", "ss_hot", "ff_cold")


def transitions(vs, lsb=None):
    """[(k, vin, INL_k, DNL_k)] for transitions VS at k = 10, 11, ..., against the line through
    the ends."""
    k_a, k_b = 10, 10 + len(vs) - 1
    lsb = lsb or (vs[-1] - vs[0]) / (k_b - k_a)
    out = []
    for i, v in enumerate(vs):
        dnl = (vs[i + 1] - v) / lsb - 1 if i + 1 < len(vs) else None
        out.append((k_a + i, v, (v - vs[0]) / lsb - i, dnl))
    return out


def test_an_ideal_transfer_has_the_quantisation_noise_alone():
    t = transitions([0.7 + 0.002 * i for i in range(201)])
    assert adc8.error_power(t) == pytest.approx(1 / 12)
    assert adc8.enob(t, 0.002, 0.7, 1.1) == pytest.approx(math.log2(200))


def test_one_wide_code_gives_the_hand_error_and_enob():
    t = transitions([0.0, 1.5, 2.0])
    assert [i for _, _, i, _ in t] == [0, 0.5, 0]
    assert adc8.error_power(t) == pytest.approx(0.208333, abs=1e-6)
    assert adc8.enob(t, 1.0, 0.0, 2.0) == pytest.approx(0.33903, abs=1e-5)


@pytest.mark.parametrize("d", [0.2, -0.2])
def test_alternating_code_widths_give_the_hand_error(d):
    vs = [0.0]
    for i in range(20):
        vs.append(vs[-1] + (1 + d if i % 2 == 0 else 1 - d))
    assert adc8.error_power(transitions(vs)) == pytest.approx(1 / 12 + d * d / 2)


def test_enob_never_beats_the_ideal_converters():
    """Any INL adds to the error (P >= L^2/12): ENOB at most log2((vhi - vlo)/L)."""
    vs = [0.7 + 0.002 * i + 0.0004 * math.sin(i / 7) for i in range(201)]
    vs[-1] = 1.1
    t = transitions(vs)
    lsb = (vs[-1] - vs[0]) / 200
    assert adc8.enob(t, lsb, 0.7, 1.1) < math.log2(0.4 / lsb)


@pytest.mark.parametrize("t, words", [
    (transitions([0.0, 1.0]), "at least two"),
    (transitions([0.0, 1.0, 2.0])[:1] + transitions([0.0, 1.0, 2.0, 3.0])[2:], "consecutive"),
    (transitions([0.0, 1.0, 2.0]) + transitions([0.0, 1.0, 2.0])[:1], "transition 10 given twice"),
])
def test_transitions_that_are_too_few_or_not_consecutive_fail(t, words):
    with pytest.raises(ValueError, match=words):
        adc8.error_power(t)


def test_enob_needs_a_positive_lsb_and_span():
    t = transitions([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        adc8.enob(t, 0.0, 0.0, 2.0)
    with pytest.raises(ValueError):
        adc8.enob(t, 1.0, 2.0, 0.0)


def test_walden_is_the_energy_a_step():
    assert adc8.walden_pj(1.0, 10) == pytest.approx(0.9765625)
    assert adc8.walden_pj(0.4529, 7.456) == pytest.approx(452.9 / 2 ** 7.456)
    with pytest.raises(ValueError):
        adc8.walden_pj(0.0, 8)


# ---- the conversion section on the linearity bench's synthetic outputs ------------------------

def straight_folder(tmp_path):
    folder = tmp_path / "linearity" / "tt"
    cases.write(folder, *cases.straight(0.116e6), delays=[30e-9] * len(cases.VINS))
    return folder


def rows_for(figures, off=None):
    """The signoff run's rows at tt as values.csv gives them (7 significant digits), the
    conversion time and energy besides; OFF = (row, relative) moves one."""
    names = {"inl": "inl_lsb", "dnl": "dnl_lsb", "span_covered": "code_vhi", "lsb": "lsb_mv"}
    rows = {}
    for row, fig in names.items():
        value = float(f"{figures[fig]:.7g}")
        if off and off[0] == row:
            value = value * (1 + off[1]) if value else off[1]
        rows[row] = [("tt", value, "", "layout")]
    rows["conversion_time"] = [("tt", 4.76, "us", "layout")]
    rows["energy"] = [("tt", 0.4529, "nJ", "layout")]
    return rows


def test_the_section_repeats_the_runs_rows_and_gives_the_hand_enob(tmp_path):
    folder = straight_folder(tmp_path)
    lin = adc8.linearity_module()
    figures, _ = lin.linearity(folder, cases.FCLK, cases.VLO, cases.VHI)
    got = adc8.datasheet_converter({"tt": folder}, LIMITS, rows_for(figures))
    tt = got["corners"]["tt"]
    assert tt["figures"]["inl_lsb"] < 1e-6 and tt["vlo"] == 0.7
    lsb = figures["lsb_line_mv"] * 1e-3
    row = next(line for line in got["lines"] if line.startswith("| tt |"))
    bits = math.log2(0.4 / lsb)
    assert f"| {bits:.3f} | {bits:.3f} | {adc8.walden_pj(0.4529, bits):.3g} |" in row
    assert any("no noise is simulated" in line for line in got["lines"])


@pytest.mark.parametrize("row", ["span_covered", "lsb"])
def test_a_row_just_past_the_repeat_tolerance_fails(tmp_path, row):
    folder = straight_folder(tmp_path)
    figures, _ = adc8.linearity_module().linearity(folder, cases.FCLK, cases.VLO, cases.VHI)
    adc8.datasheet_converter({"tt": folder}, LIMITS, rows_for(figures, (row, 0.9e-6)))
    with pytest.raises(ValueError, match=f"is not row {row}'s"):
        adc8.datasheet_converter({"tt": folder}, LIMITS, rows_for(figures, (row, 2e-6)))


def test_a_row_without_its_figure_at_the_corner_fails(tmp_path):
    folder = straight_folder(tmp_path)
    figures, _ = adc8.linearity_module().linearity(folder, cases.FCLK, cases.VLO, cases.VHI)
    rows = rows_for(figures)
    rows["energy"] = [("ss_hot", 0.39, "nJ", "layout")]
    with pytest.raises(ValueError, match="row energy: 0 figures at corner tt"):
        adc8.datasheet_converter({"tt": folder}, LIMITS, rows)


def test_a_folder_without_the_decks_files_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(ValueError, match="trips.txt: no such file"):
        adc8.datasheet_converter({"tt": tmp_path / "tt"}, LIMITS, {})


def test_a_corner_that_the_limits_do_not_name_fails(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(ValueError, match="no corner named ss_cold"):
        adc8.datasheet_converter({"ss_cold": tmp_path / "ss_cold"}, LIMITS, {})


def test_the_writer_names_a_missing_corner_folder(tmp_path):
    block = load_block("adc8")
    sheet = datasheet.load_sheet(block)
    (tmp_path / "spec" / "linearity" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match=r"linearity/ss_hot is missing: the signoff run has no "
                                                        r"linearity run at ss_hot"):
        datasheet.block_converter(block, sheet, LIMITS, {}, tmp_path)


def test_the_writer_wraps_the_blocks_failure(tmp_path):
    block = load_block("adc8")
    sheet = datasheet.load_sheet(block)
    for c in CORNERS:
        (tmp_path / "spec" / "linearity" / c).mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="bowgm.blocks.adc8.datasheet_converter: .*trips.txt"):
        datasheet.block_converter(block, sheet, LIMITS, {}, tmp_path)


# ---- the sheet and the text ---------------------------------------------------------------------

def with_sheet(change):
    block = load_block("adc8")
    sheet = json.loads(json.dumps(block["datasheet"]))
    change(sheet)
    return dict(block, datasheet=sheet)


def test_adc8s_sheet_reads_with_no_plot_run_of_its_own():
    sheet = datasheet.load_sheet(load_block("adc8"))
    assert sheet["run"] == {} and sheet["plot"] == []
    assert sheet["converter"]["corners"] == list(CORNERS)
    assert datasheet.corners_words(sheet) == "tt, ss_hot and ff_cold"


RUN = {"name": "r", "deck": "benches/adc8/supply.sp"}


@pytest.mark.parametrize("change, words", [
    (lambda s: s.pop("converter"), "missing key 'datasheet.run'"),
    (lambda s: s.update(run=[RUN]), "missing key 'datasheet.plot'"),
    (lambda s: s["converter"].update(image="adc8-transfer.png"), r"'datasheet.converter.image' must hold \{corner\}"),
    (lambda s: s["converter"].update(title="transfer"), r"'datasheet.converter.title' must hold \{corner\}"),
    (lambda s: s["converter"].update(image="img/adc8-{corner}.png"), "must be a .png file name"),
    (lambda s: s["converter"].update(corners=["tt", "tt"]), "list of distinct corner names"),
    (lambda s: s["converter"].update(corners="tt"), "list of distinct corner names"),
    (lambda s: s["converter"].pop("bench"), "must hold exactly alt, bench, corners, image, title"),
    (lambda s: s["converter"].update(rows=["inl"]), "must hold exactly"),
    (lambda s: s["converter"].update(bench=3), "every value but corners must be a text"),
])
def test_a_garbled_adc8_sheet_fails_naming_the_key(change, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.load_sheet(with_sheet(change))


def full_rows():
    rows = {}
    for spec in LIMITS["spec"]:
        if spec.get("samples"):
            rows[spec["name"]] = [("tt, sigma of 30 samples", 1.64, spec["unit"], "layout")]
        elif spec["figure"].endswith(".area_um2"):
            rows[spec["name"]] = [("the bounding box of adc8", 32865.0, spec["unit"], "layout")]
        else:
            rows[spec["name"]] = [(c, 10 + j, spec["unit"], "layout") for j, c in enumerate(CORNERS)]
    return rows


def test_adc8s_text():
    block = load_block("adc8")
    sheet = datasheet.load_sheet(block)
    conv = {"heading": "Conversion", "lines": ["the section's lines"], "corners": {}}
    parts = {"beyond": None, "proof": ["the proof's lines"]}
    got = datasheet.text(block, sheet, LIMITS, {"verdict": "PASS"}, full_rows(), SIZING, "RUN.", [], "OWN.", parts,
                         converter=conv).splitlines()
    assert any(line.startswith("Plots: tt, ss_hot and ff_cold, the same extracted netlist, the signoff run's own "
                               "linearity transient") for line in got)
    assert ("The ramp starts at vstart 0.68 V; the input span is vlo 0.7 V to vhi 1.1 V; the sequencer and counter "
            "(rtl/adc8_seq.v, behavioural Verilog through d_cosim in the convert bench) count a 50 MHz clock. A "
            "high-impedance source on vstart (a divider of about 1 Mohm) fails the integrator's ramp_linearity row, "
            "because the OTA's input pair kicks vstart at wake-up and as rst falls.") in got
    assert "| vstart | input | the ramp's start, 0.68 V, from a source of at most 20 kohm |" in got
    i = got.index("## Conversion")
    assert got[i + 2:i + 9] == ["the section's lines", "", "![transfer, INL and DNL at tt](img/adc8-transfer-tt.png)",
                                "", "![transfer, INL and DNL at ss_hot](img/adc8-transfer-ss_hot.png)", "",
                                "![transfer, INL and DNL at ff_cold](img/adc8-transfer-ff_cold.png)"]
    j = got.index("## Sizes")
    assert i < j < got.index("## Proof")
    assert "| wake_periods | 50 |" in got[j:]
    assert "## Plots" not in got and got[-1] == "the proof's lines"
    with pytest.raises(datasheet.DatasheetError, match="without its section"):
        datasheet.text(block, sheet, LIMITS, {"verdict": "PASS"}, full_rows(), SIZING, "RUN.", [], "OWN.", parts)
