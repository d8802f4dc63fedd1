"""The own layout checks (layout/check.py, make check-layout) on small GDS cases that
tests/cases/draw_layout_cases.py draws at test time, and the piece orders of layout/place.py."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "check.py"
sys.path.insert(0, str(ROOT / "layout"))
from geom import LayoutError  # noqa: E402
from place import mirrored_order, one_row_ok, piece_nf, two_rows_ok  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout_cases")
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "draw_layout_cases.py"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def check(gds):
    done = subprocess.run([sys.executable, str(CHECK), "ota", str(gds)], capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


def misses(lines):
    return [line for line in lines if line.startswith("MISS")]


CHECKS = ("guard ring", "centroid", "dummies", "vss trace", "vdd trace")


def others_pass(lines, failing):
    """A case that differs from clean in one feature fails only the check `failing` (or none):
    every other check prints its ok line and no miss."""
    assert {line.split(":")[0] for line in misses(lines)} <= {f"MISS {failing}"}, lines
    for name in CHECKS:
        if name != failing:
            assert any(line.startswith(f"ok {name}:") for line in lines), (name, lines)


def test_clean_case_passes(cases):
    rc, lines = check(cases / "clean.gds")
    assert rc == 0, lines
    assert misses(lines) == []
    for name in ("guard ring", "centroid", "dummies", "vss trace", "vdd trace"):
        assert any(line.startswith(f"ok {name}:") for line in lines), name
    # the mirror row is found from the GDS alone (a diode among the gates on one net)
    assert any("nmos mirror" in line for line in lines)
    # the lone piece's p+ tap and its source strap are traced too
    assert any(line.startswith("ok vss trace: 3 p+ taps") and "18 nmos source straps" in line for line in lines)
    assert lines[-1] == "check-layout: 0 misses"


def test_ring_with_a_gap_fails_naming_the_guard_ring(cases):
    rc, lines = check(cases / "ring_gap.gds")
    assert rc == 1
    ring = [line for line in misses(lines) if line.startswith("MISS guard ring:")]
    assert len(ring) == 8      # each of the eight pair diffusions
    assert not any(line.startswith("ok guard ring") for line in lines)


def test_swapped_finger_fails_the_centroid(cases):
    rc, lines = check(cases / "swapped_finger.gds")
    assert rc == 1
    assert [line.split(":")[0] for line in misses(lines)] == ["MISS centroid"]
    assert "apart 1.5000 um in x" in misses(lines)[0]


@pytest.mark.parametrize("case, apart, over", [
    ("centroid_x_20nm", "apart 0.0200 um in x, 0.0000 um in y", "x"),
    ("centroid_y_20nm", "apart 0.0000 um in x, 0.0200 um in y", "y"),
    # just past the 10 nm limit, M1 left of and below M2 (the order the 20 nm cases reverse)
    ("centroid_x_11nm", "apart 0.0110 um in x, 0.0000 um in y", "x"),
    ("centroid_y_11nm", "apart 0.0000 um in x, 0.0110 um in y", "y"),
])
def test_centroids_apart_past_the_limit_fail_naming_the_axis(cases, case, apart, over):
    rc, lines = check(cases / f"{case}.gds")
    assert rc == 1
    assert len(misses(lines)) == 1, lines
    line = misses(lines)[0]
    assert line.startswith("MISS centroid: ")
    assert f"{apart} (limit 0.01 um): over the limit in {over}" in line
    others_pass(lines, "centroid")
    assert lines[-1] == "check-layout: 1 miss"


def test_centroids_5nm_apart_on_both_axes_pass(cases):
    rc, lines = check(cases / "centroid_5nm.gds")
    assert rc == 0, lines
    assert misses(lines) == []
    ok = [line for line in lines if line.startswith("ok centroid:")]
    assert len(ok) == 1 and "apart 0.0050 um in x, 0.0050 um in y (limit 0.01 um)" in ok[0]
    others_pass(lines, "centroid")


def test_ntap_off_the_vdd_label_fails_the_vdd_trace(cases):
    """The n-well tap's metal1 stops short of the rail stub that holds the vdd label."""
    rc, lines = check(cases / "ntap_off_vdd.gds")
    assert rc == 1
    assert misses(lines) == [
        "MISS vdd trace: n-well tap at (2.500, 15.100) um reaches vdd only through the well: "
        "6 of 6 contacts off the vdd metal",
        "MISS vdd trace: no n-well tap reaches the vdd label"]
    others_pass(lines, "vdd trace")


def test_nmos_source_strap_off_vss_fails_the_vss_trace(cases):
    """A source strapped in metal1 to its p+ tap, the strap's metal off the vss rail: the
    strap and its tap are named, the guard rings and the other straps still pass."""
    rc, lines = check(cases / "strap_off_vss.gds")
    assert rc == 1
    assert misses(lines) == [
        "MISS vss trace: p+ tap at (2.100, -3.500) um reaches vss only through the substrate: "
        "3 of 3 contacts off the vss metal",
        "MISS vss trace: nmos source strap at (3.350, -3.500) um is joined to a p+ tap but reaches "
        "vss only through the substrate"]
    others_pass(lines, "vss trace")


def test_closed_unconnected_ring_fails_the_vss_trace(cases):
    """Review case R2-1: closed, so the ring check passes, but joined to vss only through
    the substrate, which the trace does not count."""
    rc, lines = check(cases / "ring_unconnected.gds")
    assert rc == 1
    assert any(line.startswith("ok guard ring:") for line in lines)
    trace = [line for line in misses(lines) if line.startswith("MISS vss trace:")]
    assert any("guard ring of M1/M2" in line and "only through the substrate" in line for line in trace)


def test_row_without_its_end_dummy_fails(cases):
    rc, lines = check(cases / "no_end_dummy.gds")
    assert rc == 1
    assert misses(lines) == [
        "MISS dummies: input pair M1/M2: no dummy at the right end of its row at y = 10.600 um"]


def test_missing_gds_fails(tmp_path):
    rc, lines = check(tmp_path / "none.gds")
    assert rc == 1
    assert lines == [f"MISS cannot run: no GDS at {tmp_path / 'none.gds'}"]


def test_missing_label_fails(cases, tmp_path):
    ly = db.Layout()
    ly.read(str(cases / "clean.gds"))
    shapes = ly.top_cell().shapes(ly.find_layer(68, 5))
    for s in list(shapes.each()):
        if s.is_text() and s.text_string == "vdd":
            shapes.erase(s)
    ly.write(str(tmp_path / "no_vdd.gds"))
    rc, lines = check(tmp_path / "no_vdd.gds")
    assert rc == 1
    assert lines == ["MISS cannot run: no label vdd on li or metal in the top cell"]


def test_missing_layer_fails(cases, tmp_path):
    ly = db.Layout()
    ly.read(str(cases / "clean.gds"))
    ly.delete_layer(ly.find_layer(66, 20))    # poly
    ly.write(str(tmp_path / "no_poly.gds"))
    rc, lines = check(tmp_path / "no_poly.gds")
    assert rc == 1
    assert lines == ["MISS cannot run: " + f"{tmp_path / 'no_poly.gds'} has no layer poly (66/20)"]


def test_mirrored_orders_share_one_centroid():
    order = mirrored_order({"M6": 1, "M7": 2, "M8": 8})
    assert order == ["M8", "M8", "M7", "M8", "M8", "M6", "M8", "M8", "M7", "M8", "M8"]
    assert mirrored_order({"M1": 2, "M2": 2}) == ["M2", "M1", "M1", "M2"]
    for counts in ({"M6": 1, "M7": 2, "M8": 8}, {"A": 3, "B": 4}, {"A": 6, "B": 2, "C": 2}):
        order = mirrored_order(counts)
        for name in counts:
            xs = [i for i, n in enumerate(order) if n == name]
            assert sum(xs) / len(xs) == (len(order) - 1) / 2, (counts, name)
    with pytest.raises(LayoutError):
        mirrored_order({"A": 1, "B": 3})


def test_piece_size_for_the_hand_sizing():
    # the pair: four pieces of one finger each, two in each row; the mirror: two fingers a piece
    assert piece_nf({"M1": 4, "M2": 4}, two_rows_ok) == (1, {"M1": 4, "M2": 4})
    assert piece_nf({"M6": 2, "M7": 4, "M8": 16}, one_row_ok) == (2, {"M6": 1, "M7": 2, "M8": 8})
    assert piece_nf({"M3": 2, "M4": 2}, one_row_ok) == (1, {"M3": 2, "M4": 2})
