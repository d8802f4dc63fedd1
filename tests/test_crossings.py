# ==============================================================================
# test_crossings.py   crossings runner: inputs, signoff's words, pending rows
# ==============================================================================
import pytest

from bowgm import crossings
from bowgm.crossings import CrossingsError

LIMITS = '''kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[spec]]
name = "ramp_delay"
figure = "ramp.delay_ns"
max = 50
[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 5
samples = 30
[[spec]]
name = "area"
figure = "cmp.area_um2"
max = 10000
'''
BLOCK = '''include = "signoff/cmp.limits.toml"
[[bench]]
name = "ramp"
deck = "benches/cmp/ramp.sp"
[[bench]]
name = "offset"
deck = "benches/cmp/offset.sp"
'''
CONFIG = '''include = "signoff/cmp.toml"
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
'''
SIM = '''ramp ss_cold: delay_ns=35.059..39.897, transitions=1, spread_ns=4.838
row ramp_delay, met: 39.897 ns (at most 50) at ss_cold; 2 values from 35.059 to 39.897
row delay_spread, missed: 4.838 ns (at most 4) at ss_cold
Not a sign-off. Extracted netlists; runs in build/x/spec
'''


def project(tmp_path, monkeypatch, config=CONFIG, block=BLOCK):
    (tmp_path / "signoff" / "crossings").mkdir(parents=True)
    (tmp_path / "signoff" / "cmp.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "cmp.toml").write_text(block)
    if config is not None:
        (tmp_path / "signoff" / "crossings" / "cmp.toml").write_text(config)
    monkeypatch.chdir(tmp_path)


def test_load_takes_the_corners_outside_the_specification_and_the_rows_benches(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, config=CONFIG + '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    info = crossings.load("cmp")
    assert [c["name"] for c in info["corners"]] == ["ss_cold"]
    assert info["benches"] == ["ramp"]


def test_a_missing_or_garbled_configuration_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, config=None)
    with pytest.raises(CrossingsError, match="no such file"):
        crossings.load("cmp")
    (tmp_path / "signoff" / "crossings" / "cmp.toml").write_text("include = [")
    with pytest.raises(CrossingsError, match="garbled"):
        crossings.load("cmp")


def test_a_configuration_without_a_crossing_or_its_block_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, config='include = "signoff/cmp.toml"\n')
    with pytest.raises(CrossingsError, match="no corner outside"):
        crossings.load("cmp")
    (tmp_path / "signoff" / "crossings" / "cmp.toml").write_text(CONFIG.replace("cmp.toml", "other.toml"))
    with pytest.raises(CrossingsError, match="must include"):
        crossings.load("cmp")


def test_a_row_whose_bench_is_missing_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, block=BLOCK.replace('name = "ramp"', 'name = "step"'))
    with pytest.raises(CrossingsError, match="no \\[\\[bench\\]\\] named ramp"):
        crossings.load("cmp")


def test_the_comparators_rows_read_its_four_benches():
    info = crossings.load("comparator")
    assert info["benches"] == ["ramp", "levels", "enable", "supply"]
    assert "ss_cold_1v98_rc_low" in [c["name"] for c in info["corners"]]


def test_parse_keeps_signoffs_words_and_the_bench_lines():
    rows, figures = crossings.parse(SIM, "run")
    assert [(r["row"], r["word"]) for r in rows] == [("ramp_delay", "met"), ("delay_spread", "missed")]
    assert figures == [SIM.splitlines()[0]]


def test_an_unparsed_row_line_or_no_row_fails():
    with pytest.raises(CrossingsError, match="unparsed row line"):
        crossings.parse(SIM.replace("missed:", "unclear:"), "run")
    with pytest.raises(CrossingsError, match="judged no row"):
        crossings.parse(SIM.splitlines()[0], "run")


def results(word_delay, word_spread):
    return [{"corner": "ss_cold", "rows": [{"row": "ramp_delay", "word": word_delay, "text": ""},
                                           {"row": "delay_spread", "word": word_spread, "text": ""}]}]


def test_a_listed_miss_passes_and_an_unlisted_one_fails():
    keys = {"crossings:cmp:delay_spread:ss_cold"}
    assert crossings.against_pending("cmp", results("met", "missed"), keys) == []
    got = crossings.against_pending("cmp", results("missed", "missed"), keys)
    assert got == ["crossings:cmp:ramp_delay:ss_cold: missed and not on signoff/pending"]


def test_a_listed_row_that_holds_or_was_not_run_fails():
    keys = {"crossings:cmp:delay_spread:ss_cold", "crossings:cmp:delay_spread:ff_hot"}
    got = crossings.against_pending("cmp", results("met", "met"), keys)
    assert got == ["crossings:cmp:delay_spread:ss_cold: listed on signoff/pending but met",
                   "crossings:cmp:delay_spread:ff_hot: listed on signoff/pending but not run"]


def test_pending_keys_take_only_the_blocks_crossing_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("crossings:cmp:delay_spread:ss_cold 5.57 ns\ncrossings:other:x:y z\nstretch:cmp:area a\n")
    assert crossings.pending_keys("cmp", path) == {"crossings:cmp:delay_spread:ss_cold"}


def fake_signoff(tmp_path, monkeypatch, text, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "out.txt").write_text(text)
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat {folder / 'out.txt'}\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


INFO = {"config": "signoff/crossings/cmp.toml", "benches": ["ramp"], "stretch": {"powerdown_current"}}
STRETCH_MISS = "row ramp_delay, met: 40 ns (at most 50) at ss_cold\nrow powerdown_current, missed: 177 nA (at most 100) at ss_cold\n"


def test_a_binding_miss_exits_1_and_a_stretch_miss_exits_0(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, SIM, 1)
    got = crossings.run_corner(INFO, "ss_cold", tmp_path / "runs")
    assert [r["word"] for r in got["rows"]] == ["met", "missed"]
    monkeypatch.undo()
    (tmp_path / "second").mkdir()
    fake_signoff(tmp_path / "second", monkeypatch, STRETCH_MISS, 0)
    got = crossings.run_corner(INFO, "ss_cold", tmp_path / "runs")
    assert got["rows"][1] == {"row": "powerdown_current", "word": "missed", "text": "177 nA (at most 100) at ss_cold"}


def test_an_exit_code_that_disagrees_with_the_rows_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, SIM, 0)
    with pytest.raises(CrossingsError, match="exited 0"):
        crossings.run_corner(INFO, "ss_cold", tmp_path / "runs")


def test_a_crash_fails_even_with_rows_printed(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, STRETCH_MISS, 2)
    with pytest.raises(CrossingsError, match="exited 2"):
        crossings.run_corner(INFO, "ss_cold", tmp_path / "runs")
