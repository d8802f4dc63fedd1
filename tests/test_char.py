"""Device tables (bowgm.char) and the project's own ngspice runs (bowgm.spice).

Limits of the table checks, just inside and just past, in both orders of the two values:
numbers within 1e-4 relative (DR-11), the second simulation within 2% (ID, gm, gds) and 5%
(lambda, Vt). Missing, garbled and wrong-corner tables fail naming the file. The ss_hot
corner is composed with res high and cap high (DR-2), and one figure of the project's own
composition equals signoff's at ss_hot. A run's CPU time stays within 1.05 times its wall
time (one thread, DR-9). A corner of the kit nokit fails.
"""
import math
import shutil
from pathlib import Path

import pytest

from bowgm import char, spice
from bowgm.sim import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ota.limits.toml"


def varied(tmp_path, name, factor):
    """The base table with nfet_01v8's lambda multiplied by factor."""
    text = (CASES / "table-base.csv").read_text().replace("6.000000e-02", f"{0.06 * factor:.6e}")
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("factor, ok", [(1 + 5e-5, True), (1 - 5e-5, True), (1 + 2e-4, False), (1 - 2e-4, False)])
def test_compare_numbers_within_1e4(tmp_path, factor, ok):
    base, other = CASES / "table-base.csv", varied(tmp_path, "v.csv", factor)
    for a, b in ((base, other), (other, base)):
        misses = char.compare_tables(a, b)
        assert (misses == []) == ok, misses
        if not ok:
            assert "lambda_per_v" in misses[0]


def test_compare_headers_exactly(tmp_path):
    other = tmp_path / "h.csv"
    other.write_text((CASES / "table-base.csv").read_text().replace("temp 27 C", "temp 25 C"))
    assert any("header differs" in m for m in char.compare_tables(CASES / "table-base.csv", other))


@pytest.mark.parametrize("fresh, table, tol, ok", [
    (1.0199, 1.0, 0.02, True), (1.0, 1.0199, 0.02, True),
    (1.0201, 1.0, 0.02, False), (1.0, 1.0205, 0.02, False),
    (1.0499, 1.0, 0.05, True), (1.0, 1.0520, 0.05, True),
    (1.0501, 1.0, 0.05, False), (1.0, 1.0530, 0.05, False),
])
def test_second_simulation_tolerances(fresh, table, tol, ok):
    assert char.agree(fresh, table, tol, "x")[0] == ok


def test_missing_table_fails_naming_it():
    with pytest.raises(char.TableError, match="no-such-table.csv"):
        char.read_table(CASES / "no-such-table.csv")


def test_garbled_row_fails_naming_it():
    with pytest.raises(char.TableError, match="table-garbled.csv: garbled row"):
        char.read_table(CASES / "table-garbled.csv")


def test_table_of_another_corner_fails_naming_it():
    with pytest.raises(char.TableError, match="table-other-corner.csv.*not corner tt"):
        char.check_corner_header(CASES / "table-other-corner.csv", "tt")


def test_ss_hot_is_res_high_cap_high():
    line = char.check_corner_header(ROOT / "tables" / "nfet_01v8_l1_ss_hot.csv", "ss_hot")
    assert "res high" in line and "cap high" in line
    limits = spice.load_limits(LIMITS)
    head = spice.header(limits["kit"], spice.corner_of(limits, "ss_hot"))
    assert "continuous/parameters_res_high.spice" in head
    assert "continuous/parameters_cap_high.spice" in head
    assert "continuous/parameters_fet_ss.spice" in head


def test_tables_of_a_nokit_corner_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit nokit"):
        char.make_tables(tmp_path / "t", tmp_path / "runs", limits_path=CASES / "limits-nokit.toml")


def test_nokit_fails():
    limits = spice.load_limits(LIMITS)
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.header("nokit", spice.corner_of(limits, "tt"))


def test_own_composition_equals_signoff_at_ss_hot(tmp_path):
    """benches/op.sp on the schematic at ss_hot, once through signoff sim and once with the
    project's own header: gm1 (process and temperature), i6 (RB: res high) and cc_pf (MIM: cap
    high) agree to 1e-3."""
    netlist = ROOT / "build" / "ota" / "ota.spice"
    if not netlist.is_file():
        pytest.fail("build/ota/ota.spice is missing: run `make netlist` first")
    names = ["gm1_us", "i6_ua", "cc_pf"]
    theirs = sim("op", "ss_hot", names, root=ROOT)
    limits = spice.load_limits(LIMITS)
    corner = spice.corner_of(limits, "ss_hot")
    shutil.copy(netlist, tmp_path / "ota.spice")
    body = ".include ota.spice\n" + (ROOT / "benches" / "op.sp").read_text().split("\n", 1)[1]
    ours = spice.run(tmp_path / "run", "op at ss_hot, own composition", spice.header(limits["kit"], corner),
                     body.replace(".include ota.spice", f".include {tmp_path / 'ota.spice'}"), names=names)
    for n in names:
        assert math.isclose(ours["results"][n], theirs[n], rel_tol=1e-3), (n, ours["results"][n], theirs[n])


def test_one_thread_cpu_within_wall(tmp_path):
    """A run of a few seconds: with one thread its CPU time is at most 1.05 times its wall time."""
    limits = spice.load_limits(LIMITS)
    body = ("vd d 0 0.9\nvg g 0 0\nx1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2\n"
            ".control\ndc vg 0 1.8 2e-5\n.endc\n.end\n")
    got = spice.run(tmp_path / "run", "cpu time of one thread", spice.header(limits["kit"], spice.corner_of(limits, "tt")), body)
    assert got["wall_s"] > 0.5, f"the run took {got['wall_s']:.2f} s, too short to judge"
    assert got["cpu_s"] <= 1.05 * got["wall_s"], (got["cpu_s"], got["wall_s"])


def test_failed_run_names_its_folder(tmp_path):
    limits = spice.load_limits(LIMITS)
    body = "x1 d g 0 0 no_such_model w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "bad")):
        spice.run(tmp_path / "bad", "a run that fails", spice.header(limits["kit"], spice.corner_of(limits, "tt")), body)


def test_missing_result_names_its_folder(tmp_path):
    limits = spice.load_limits(LIMITS)
    body = "r1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"i_a = 1e-3\"\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no value for v_v"):
        spice.run(tmp_path / "r", "a run without the named result", spice.header(limits["kit"], spice.corner_of(limits, "tt")),
                  body, names=["i_a", "v_v"])


def test_lambda_swap_patch_is_current():
    """The fault's patch must apply to the committed table: it equals what its generator
    writes from tables/devices.csv now."""
    import runpy
    gen = runpy.run_path(str(ROOT / "tests" / "faults" / "lambda_swap.py"))
    assert (ROOT / "tests" / "faults" / "lambda_swap.patch").read_text() == gen["patch_text"](), \
        "run python tests/faults/lambda_swap.py and commit the patch"
