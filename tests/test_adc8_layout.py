"""adc8's floorplan (layout/adc8.py) and the subcell reader through more than one level
(layout/subcell.py), architecture 12.4: small Magic cells written here in tmp_path, and the
built layout (make layout first).

- the subcell reader follows a use line's folder, relative to the cell that holds it, down
  two levels; a missing cell there fails; two cells of one name that differ fail, in one
  subcell and between two (devices.subcells); cells that differ in their timestamps alone
  are one;
- rail() runs along Magic's strips and contacts from the label, stops at a gap, and fails on
  a rail labelled on other metal;
- near() takes a shape at the spacing and refuses one a unit inside;
- riser() takes the first free place on a rail, in either order, and fails where none is;
- the floorplan refuses devices of its own, one subcell, and a ramp that does not reach the
  comparator's inp;
- the built adc8 places the integrator and the comparator once each, from their folders,
  writes none of their cells into build/adc8/, labels its ports in port order on shapes of
  its own, ramp as a name but no port, and its pins at its lower edge.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import adc8  # noqa: E402
import devices  # noqa: E402
from geom import LayoutError, Rect  # noqa: E402
from subcell import Subcell, same_cell  # noqa: E402

from bowgm.designs import load_block, load_topology  # noqa: E402


def mag(path, layers, labels=(), uses=(), stamp=1):
    """A Magic cell: layers {name: [(x1, y1, x2, y2)]}, labels [(layer, rect, text)], uses
    [(cell, instance, folder, transform)]."""
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {stamp}"]
    for name, rects in layers.items():
        lines.append(f"<< {name} >>")
        lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects]
    for cell, inst, folder, t in uses:
        lines += [f"use {cell}  {inst} {folder}".rstrip(), f"timestamp {stamp}", f"transform {t}", "box 0 0 10 10"]
    if labels:
        lines.append("<< labels >>")
        for i, (layer, (x1, y1, x2, y2), text) in enumerate(labels, start=1):
            lines += [f"rlabel {layer} {x1} {y1} {x2} {y2} 0 {text}", f"port {i} nsew"]
    lines.append("<< end >>")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def tree(tmp_path, leaf_a=((0, 0, 10, 10),), leaf_b=((0, 0, 10, 10),)):
    """build/top uses build/mid (../mid) at 1000 0; mid uses its own leaf at 0 50 and
    build/low/low (../low) at 300 0, which uses leaf (its own folder's) at 7 7."""
    b = tmp_path / "build"
    mag(b / "top" / "top.mag", {"metal1": [(0, 0, 5, 5)]}, (("metal1", (0, 0, 5, 5), "a"),),
        (("mid", "xm", "../mid", "1 0 1000 0 1 0"),))
    mag(b / "mid" / "mid.mag", {}, (), (("leaf", "l1", "", "1 0 0 0 1 50"), ("low", "xl", "../low", "1 0 300 0 1 0")))
    mag(b / "mid" / "leaf.mag", {"metal4": list(leaf_a)})
    mag(b / "low" / "low.mag", {}, (), (("leaf", "l2", "", "1 0 7 0 1 7"),))
    mag(b / "low" / "leaf.mag", {"metal4": list(leaf_b)}, stamp=2)
    return b


def test_the_reader_follows_use_folders_two_levels_down(tmp_path):
    b = tree(tmp_path)
    sub = Subcell(b / "top", "top", "x1", {"a": "na"})
    got = sorted((r.x1, r.y1, r.x2, r.y2) for r in sub.shapes("metal4"))
    assert got == [(1000, 50, 1010, 60), (1307, 7, 1317, 17)]
    assert sub.files["low"] == b / "low" / "low.mag"
    assert sub.files["leaf"] in (b / "mid" / "leaf.mag", b / "low" / "leaf.mag")


def test_a_missing_cell_two_levels_down_fails(tmp_path):
    b = tree(tmp_path)
    (b / "low" / "leaf.mag").unlink()
    with pytest.raises(LayoutError, match=r"no .*low/leaf\.mag"):
        Subcell(b / "top", "top", "x1", {})


def test_two_cells_of_one_name_that_differ_fail(tmp_path):
    b = tree(tmp_path, leaf_b=((0, 0, 10, 12),))
    with pytest.raises(LayoutError, match="two cells named leaf differ"):
        Subcell(b / "top", "top", "x1", {})


def test_cells_that_differ_in_their_timestamps_alone_are_one(tmp_path):
    b = tree(tmp_path)
    assert same_cell(b / "mid" / "leaf.mag", b / "low" / "leaf.mag")
    assert not same_cell(b / "mid" / "leaf.mag", b / "mid" / "mid.mag")


def test_two_subcells_with_a_differing_cell_of_one_name_fail(tmp_path):
    b = tmp_path / "build"
    for cell, rect in (("one", (0, 0, 10, 10)), ("two", (0, 0, 10, 11))):
        mag(b / cell / f"{cell}.mag", {}, (("metal1", (0, 0, 5, 5), "a"),), (("dev", "d1", "", "1 0 0 0 1 0"),))
        mag(b / cell / "dev.mag", {"metal1": [rect]})
    topo = {"instances": {"x1": ("one", {"a": "n"}), "x2": ("two", {"a": "n"})}, "path": "topology.toml"}
    with pytest.raises(LayoutError, match="cell dev differs"):
        devices.subcells({"subcells": ["one", "two"]}, topo, b / "top")
    mag(b / "two" / "dev.mag", {"metal1": [(0, 0, 10, 10)]}, stamp=9)
    assert set(devices.subcells({"subcells": ["one", "two"]}, topo, b / "top")) == {"x1", "x2"}


# ---------------------------------------------------------------- rail, near, riser


def rail_cell(tmp_path, label_layer="metal1", gap=False):
    """A rail from 0 to 3000 at y 200..343 as Magic keeps it: strips, a via1 in it, and a
    strip of another height joined to it; GAP leaves 3000..3100 empty before a last piece."""
    strips = [(0, 200, 1000, 343), (1000, 200, 1052, 260), (1000, 290, 1052, 343), (1052, 200, 2000, 343),
              (2000, 250, 3000, 343), (2000, 200, 2600, 250)]
    layers = {"metal1": strips + ([(3100, 200, 4000, 343)] if gap else [(3000, 200, 4000, 343)]),
              "via1": [(1000, 260, 1052, 290)]}   # across the centre line (y 271)
    folder = tmp_path / "r"
    mag(folder / "r.mag", layers, ((label_layer, (100, 200, 300, 343), "vss"),))
    return Subcell(folder, "r", "x1", {"vss": "vss"})


def test_rail_runs_along_strips_and_contacts_to_the_end(tmp_path):
    r = adc8.rail(rail_cell(tmp_path), "vss")
    assert (r.x1, r.y1, r.x2, r.y2) == (0, 200, 4000, 343)


def test_rail_stops_at_a_gap(tmp_path):
    r = adc8.rail(rail_cell(tmp_path, gap=True), "vss")
    assert (r.x1, r.x2) == (0, 3000)


def test_a_rail_labelled_on_other_metal_fails(tmp_path):
    with pytest.raises(LayoutError, match="not on its met1 rail"):
        adc8.rail(rail_cell(tmp_path, label_layer="metal2"), "vss")


def test_near_takes_the_spacing_and_refuses_a_unit_inside():
    shape = [Rect(0, 0, 100, 100)]
    assert adc8.near(Rect(128, 0, 200, 100), shape, 28) == []
    assert adc8.near(Rect(127, 0, 200, 100), shape, 28) == shape
    assert adc8.near(Rect(0, -100, 100, -28), shape, 28) == []
    assert adc8.near(Rect(0, -100, 100, -27), shape, 28) == shape


def riser_cell(tmp_path, blocks):
    """A vdd rail 0..3000 at y 1000..1143 with met2 BLOCKS over it."""
    folder = tmp_path / "v"
    mag(folder / "v.mag", {"metal1": [(0, 1000, 3000, 1143)], "metal2": list(blocks)},
        (("metal1", (0, 1000, 100, 1143), "vdd"),))
    return Subcell(folder, "v", "x1", {"vdd": "vdd"})


def test_riser_takes_the_first_free_place_in_either_order(tmp_path):
    # met2 from 0 to 1000 and from 2000 to 3000: a pad (37 each side) and met2.2 (28) fit
    # from 1065 to 1935
    sub = riser_cell(tmp_path, [(0, 1000, 1000, 1143), (2000, 1000, 3000, 1143)])
    run = adc8.rail(sub, "vdd")
    assert adc8.riser(sub, run, 5000, range(200, 2800, 1), "vdd") == 1065
    assert adc8.riser(sub, run, 5000, range(2800, 200, -1), "vdd") == 1935


def test_riser_fails_where_no_place_is_free(tmp_path):
    sub = riser_cell(tmp_path, [(0, 1000, 3000, 1143)])
    with pytest.raises(LayoutError, match="no place on its vdd rail"):
        adc8.riser(sub, adc8.rail(sub, "vdd"), 5000, range(200, 2800, 10), "vdd")


# ---------------------------------------------------------------- the floorplan's refusals


def built_cells():
    block, topo = load_block("adc8"), load_topology("adc8")
    if not (ROOT / "build" / "integrator" / "integrator.mag").is_file() or \
            not (ROOT / "build" / "comparator" / "comparator.mag").is_file():
        pytest.fail("build/integrator or build/comparator is missing: run `make layout` first")
    return block, topo, devices.subcells(block, topo, ROOT / "build" / "adc8")


def test_devices_of_its_own_fail():
    with pytest.raises(LayoutError, match="no devices of its own"):
        adc8.Floorplan().check({"M1": object()})
    adc8.Floorplan().check({})


def test_one_subcell_fails():
    block, _, cells = built_cells()
    with pytest.raises(LayoutError, match="two subcells"):
        adc8.Floorplan().build({}, {}, block["ports"], {"xint": cells["xint"]})


def test_a_ramp_that_misses_the_comparators_inp_fails():
    block, _, cells = built_cells()
    cells["xcmp"].nets["inp"] = "vin"
    with pytest.raises(LayoutError, match="must be the comparator's inp"):
        adc8.Floorplan().build({}, {}, block["ports"], cells)


def test_the_floorplan_of_the_built_subcells_is_compact():
    block, _, cells = built_cells()
    lay = adc8.Floorplan().build({}, {}, block["ports"], cells)
    assert [t for t, _, _ in lay.labels] == block["ports"]
    assert [t for t, _, _ in lay.names] == ["ramp"]
    shapes = [r for _, r in lay.shapes] + [c.box for c in lay.cells]
    box = Rect(min(r.x1 for r in shapes), min(r.y1 for r in shapes), max(r.x2 for r in shapes), max(r.y2 for r in shapes))
    # the stretch row area: at most 50000 um2 (200 units an um)
    assert (box.x2 - box.x1) * (box.y2 - box.y1) / 200 ** 2 <= 50000


# ---------------------------------------------------------------- the built layout


def built(name):
    path = ROOT / "build" / "adc8" / name
    if not path.is_file():
        pytest.fail(f"build/adc8/{name} is missing: run `make layout` first")
    return path.read_text()


def test_the_built_adc8_places_each_subcell_once_from_its_folder():
    text = built("adc8.mag")
    assert sorted(re.findall(r"^use (\S+)\s+(\S+)\s+(\S+)$", text, re.M)) == [
        ("comparator", "xcmp", "../comparator"), ("integrator", "xint", "../integrator")]
    own = {p.stem for p in (ROOT / "build" / "adc8").glob("*.mag")}
    assert own == {"adc8"}, "a cell of a subcell was written into build/adc8/"
    script = built("adc8.tcl")
    assert "writeall force {*}$ours" in script
    assert "cellname filepath integrator ../integrator" in script and "cellname filepath comparator ../comparator" in script


def test_the_built_adc8_labels_its_ports_in_order_and_ramp_as_no_port():
    text = built("adc8.mag")
    labels = re.findall(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\n(port (\d+))?", text, re.M)
    ports = [(int(m[7]), m[5]) for m in labels if m[6]]
    assert sorted(ports) == list(enumerate(load_block("adc8")["ports"], start=1))
    assert [m[5] for m in labels if not m[6]] == ["ramp"]
    # the pins (in and out) on met4 at the cell's lower edge
    pins = {"vstart", "vin", "rst", "en", "cmp"}
    lows = {m[5]: int(m[2]) for m in labels if m[5] in pins}
    assert set(lows) == pins and len(set(lows.values())) == 1 and all(m[0] == "metal4" for m in labels if m[5] in pins)
