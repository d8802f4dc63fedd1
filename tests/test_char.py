"""Device tables (bowgm.char) and the project's own ngspice runs (bowgm.spice).

Limits of the table checks, just inside and just past, in both orders of the two values:
numbers within 1e-4 relative (DR-11), the second simulation within each of its tolerances
(2% ID, gm, gds, ID/(W/L), ID at VSB = 0.3 V; 5% lambda, Vt; 3% capacitances; 2% passives).
The second simulation (make check-tables' cross_check) finds a table with id_wl_a halved,
id_vsb03_a halved, cgg_f or cgg_tot_f or cgd_f or cdg_f doubled, cdd_f halved, and a passives row with
rsh or the MIM's area term doubled, each naming the column; the committed tables give no miss.
The tables' lengths are the union of the [search] l_* lists of the spec files; a spec
without them, or a length without its unit, fails naming the file and key. Missing, garbled
and wrong-corner tables fail naming the file, and so do, in the second simulation, a missing
table and a table without a column it checks. The ss_hot
corner is composed with res high and cap high (DR-2), and one figure of the project's own
composition equals signoff's at ss_hot. A run's CPU time stays within 1.05 times its wall
time (one thread, DR-9). A corner of the kit nokit fails.
"""
import math
import shutil
from pathlib import Path

import numpy as np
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


TOLERANCES = {"TOL_OP": 0.02, "TOL_FIT": 0.05, "TOL_CAP": 0.03, "TOL_PASSIVE": 0.02}


def test_tolerances_are_the_documented_ones():
    assert {k: getattr(char, k) for k in TOLERANCES} == TOLERANCES


@pytest.mark.parametrize("name", sorted(TOLERANCES))
@pytest.mark.parametrize("side, ok", [(0.99, True), (1.01, False)])
def test_each_tolerance_just_inside_and_just_past(name, side, ok):
    """fresh above and below the table by 0.99 and 1.01 times the tolerance."""
    tol = getattr(char, name)
    for fresh in (2.0 * (1 + side * tol), 2.0 * (1 - side * tol)):
        assert char.agree(fresh, 2.0, tol, name)[0] == ok, (name, fresh)


@pytest.mark.parametrize("fresh, table", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0), (None, 1.0)])
def test_agreement_without_a_finite_figure_is_a_miss(fresh, table):
    ok, text = char.agree(fresh, table, 0.02, "x")
    assert not ok and "no finite figure" in text


def test_capacitances_from_the_readouts():
    """cgg = [cgg]; cgg_tot = [cgg] + [cgdo] + [cgso]; cgd = [cgdo] - [cgd]; cdd = [cdd] + [cgdo] + [capbd];
    cdg = [cgdo] - [cdg]."""
    #                vgs  id   gm   gds  cgg   cgd   cdd  cgdo cgso capbd cdg
    s0 = np.array([[0.5, 1.0, 2.0, 3.0, 10.0, -1.0, 2.0, 3.0, 4.0, 5.0, -6.0]])
    assert char.capacitances(s0).tolist() == [[10.0, 17.0, 4.0, 10.0, 9.0]]


def test_sweep_with_a_missing_column_fails_naming_the_run():
    text = "v-sweep id gm gds cgg\n" + "0.0 1 2 3 4\n" * 181
    with pytest.raises(spice.SpiceError, match="run-x: sweep line with 5 columns, not 11"):
        char.read_sweep(text, "run-x")


# ---------------------------------------------------------------- the second simulation


def scaled_copy(tmp_path, name, column, factor, corner=None):
    """A copy of the committed tables with COLUMN of table NAME multiplied by FACTOR (in the
    row of CORNER only, for passives.csv)."""
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "tables", tables)
    path = tables / name
    lines = path.read_text().splitlines(keepends=True)
    cols = None
    for n, line in enumerate(lines):
        if line.startswith("#"):
            continue
        fields = line.rstrip("\n").split(",")
        if cols is None:
            cols = fields
            k = cols.index(column)
            continue
        if corner is None or fields[0] == corner:
            fields[k] = f"{float(fields[k]) * factor:.6e}"
            lines[n] = ",".join(fields) + "\n"
    path.write_text("".join(lines))
    return tables


def test_committed_tables_pass_the_second_simulation(tmp_path):
    lines, misses = char.cross_check(ROOT / "tables", tmp_path / "runs")
    assert misses == []
    # every column the sizer reads, at both points, and both passive figures at both corners
    for col in ("id_a", "gm_s", "gds_s", "lambda_per_v", "vt_v", "id_wl_a", "id_vsb03_a",
                "cgg_f", "cgg_tot_f", "cgd_f", "cdd_f", "cdg_f"):
        for point in ("L=1 tt", "L=2 ss_hot"):
            assert sum(f"{point} {col}:" in line for line in lines) == len(char.DEVICES), (col, point)
    for corner in ("tt", "ss_hot"):
        assert sum(line.startswith(f"passives {corner} ") for line in lines) == 2


@pytest.mark.parametrize("name, column, factor, corner, says", [
    ("pfet_01v8_lvt_l2_ss_hot.csv", "id_wl_a", 0.5, None, "pfet_01v8_lvt L=2 ss_hot id_wl_a:"),
    ("nfet_01v8_lvt_l1_tt.csv", "id_wl_a", 0.5, None, "nfet_01v8_lvt L=1 tt id_wl_a:"),
    ("nfet_01v8_l2_ss_hot.csv", "id_vsb03_a", 0.5, None, "nfet_01v8 L=2 ss_hot id_vsb03_a:"),
    ("pfet_01v8_lvt_l1_tt.csv", "cgg_f", 2.0, None, "pfet_01v8_lvt L=1 tt cgg_f:"),
    ("nfet_01v8_l2_ss_hot.csv", "cgg_tot_f", 2.0, None, "nfet_01v8 L=2 ss_hot cgg_tot_f:"),
    ("pfet_01v8_l2_ss_hot.csv", "cgd_f", 2.0, None, "pfet_01v8 L=2 ss_hot cgd_f:"),
    ("pfet_01v8_lvt_l2_ss_hot.csv", "cdd_f", 0.5, None, "pfet_01v8_lvt L=2 ss_hot cdd_f:"),
    ("nfet_01v8_lvt_l1_tt.csv", "cdg_f", 2.0, None, "nfet_01v8_lvt L=1 tt cdg_f:"),
    ("passives.csv", "rsh_ohm_sq", 2.0, "ss_hot", "passives ss_hot rsh_ohm_sq"),
    ("passives.csv", "cmim_area_ff_um2", 2.0, "tt", "passives tt cmim_area_ff_um2"),
])
def test_second_simulation_finds_a_column_off_by_two(tmp_path, name, column, factor, corner, says):
    """One column of one checked table off by a factor of 2: exactly one miss, naming it."""
    tables = scaled_copy(tmp_path, name, column, factor, corner)
    _, misses = char.cross_check(tables, tmp_path / "runs")
    assert len(misses) == 1 and misses[0].startswith(says), misses


def test_second_simulation_without_its_table_fails_naming_it(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "tables", tables)
    (tables / "nfet_01v8_l2_ss_hot.csv").unlink()
    with pytest.raises(char.TableError, match="nfet_01v8_l2_ss_hot.csv: cannot read"):
        char.cross_check(tables, tmp_path / "runs")


def test_second_simulation_of_a_table_without_a_column_fails_naming_it(tmp_path):
    """A lookup table of an earlier form (its last column, cdg_f, cut) cannot be checked: an error."""
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "tables", tables)
    path = tables / "pfet_01v8_l1_tt.csv"
    lines = [line.rsplit(",", 1)[0] if not line.startswith("#") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(char.TableError, match="pfet_01v8_l1_tt.csv: no column cdg_f"):
        char.cross_check(tables, tmp_path / "runs")


# ---------------------------------------------------------------- lengths


def test_lengths_of_the_committed_spec():
    lengths = char.table_lengths()
    assert list(lengths) == [1.0, 1.5, 2.0, 3.0, 4.0]
    assert lengths[3.0] == [("designs/comparator/spec.toml", "l_pair"),
                            ("designs/ota/spec.toml", "l_pair"), ("designs/ota/spec.toml", "l_load"), ("designs/ota/spec.toml", "l_mirror")]


def test_lengths_are_the_union_of_the_spec_files():
    a, b = str(CASES / "search-a.toml"), str(CASES / "search-b.toml")
    lengths = char.table_lengths((a, b))
    assert lengths == {1.0: [(a, "l_pair"), (b, "l_tail")], 2.0: [(a, "l_pair"), (a, "l_load")], 3.0: [(b, "l_tail")]}
    assert list(char.table_lengths((b, a))) == [1.0, 2.0, 3.0]
    assert char.length_line(1.0, lengths[1.0]) == (f"length: L = 1 um, listed by {a} [search] l_pair; "
                                                   f"{b} [search] l_tail")


def test_an_empty_search_section_adds_no_length():
    a, e = str(CASES / "search-a.toml"), str(CASES / "search-empty.toml")
    assert char.table_lengths((a, e)) == char.table_lengths((a,))
    assert char.table_lengths((e,)) == {}


@pytest.mark.parametrize("case, words", [
    ("search-none.toml", "search-none.toml: no [search] section"),
    ("search-no-lengths.toml", "search-no-lengths.toml: [search] lists no lengths"),
    ("search-unitless.toml", "search-unitless.toml: search.l_pair holds '2', not a positive length"),
    ("search-zero.toml", "search-zero.toml: search.l_load holds '0 um', not a positive length"),
    ("search-not-a-list.toml", "search-not-a-list.toml: search.l_pair must be a list"),
    ("no-such-spec.toml", "no-such-spec.toml: cannot read"),
])
def test_bad_search_section_fails_naming_file_and_key(case, words):
    with pytest.raises(spice.SpiceError) as err:
        char.table_lengths((str(CASES / "search-a.toml"), str(CASES / case)))
    assert words in str(err.value)


def test_each_table_says_where_its_length_came_from():
    head, _, _ = char.read_table(ROOT / "tables" / "nfet_01v8_l3_tt.csv")
    assert ("length: L = 3 um, listed by designs/comparator/spec.toml [search] l_pair; "
            "designs/ota/spec.toml [search] l_pair, l_load, l_mirror") in head
    head, _, _ = char.read_table(ROOT / "tables" / "devices.csv")
    assert ("lengths: 1, 1.5, 2, 3, 4 um, the union of the l_* lists of [search] in designs/comparator/spec.toml, "
            "designs/ota/spec.toml") in head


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
        char.make_tables(tmp_path / "t", tmp_path / "runs", limits_files=[CASES / "limits-nokit.toml"])


def test_nokit_fails():
    limits = spice.load_limits(LIMITS)
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.header("nokit", spice.corner_of(limits, "tt"))


def test_own_composition_equals_signoff_at_ss_hot(tmp_path):
    """benches/ota/op.sp on the schematic at ss_hot, once through signoff sim and once with the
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
    body = ".include ota.spice\n" + (ROOT / "benches" / "ota" / "op.sp").read_text().split("\n", 1)[1]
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
