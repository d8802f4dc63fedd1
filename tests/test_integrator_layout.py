"""The integrator's floorplan (layout/integrator.py) and the subcell reader (layout/subcell.py),
architecture 12.3: small Magic cells written here in tmp_path, the committed sizing, and the
built layout (make layout first).

- reach() follows Magic's contact tiles: metal2 to via2 to metal3, never metal2 straight onto
  a touching metal3; a label on metal1 or a port without a label fails;
- a rotated use of a cell, a missing .mag (naming the make target) fail;
- clear() refuses met4 one unit inside the spacing and takes it at the spacing;
- access() takes a met3 label's own centre, else the middle of the net's tallest wide met3,
  and fails where no met3 is wide enough for a via3;
- the floorplan's check takes the committed devices, and refuses an odd chain, a broken chain,
  a switch beside the MIM and a size among the drawing parameters;
- the built integrator places the OTA's layout once, as xota from ../ota, and copies none of
  its cells into build/integrator/; its Magic script writes only the integrator's own cells.
"""
import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import devices  # noqa: E402
import integrator  # noqa: E402
from geom import LayoutError, Rect  # noqa: E402
from subcell import Subcell  # noqa: E402

from bowgm.designs import load_topology  # noqa: E402
from bowgm.sizing import load_sizing  # noqa: E402


def mag(path, layers, labels=(), uses=()):
    """A Magic cell: layers {name: [(x1, y1, x2, y2)]}, labels [(layer, rect, text)], uses
    [(cell, instance, transform)]."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1"]
    for name, rects in layers.items():
        lines.append(f"<< {name} >>")
        lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects]
    for cell, inst, t in uses:
        lines += [f"use {cell}  {inst}", "timestamp 1", f"transform {t}", "box 0 0 10 10"]
    if labels:
        lines.append("<< labels >>")
        for i, (layer, (x1, y1, x2, y2), text) in enumerate(labels, start=1):
            lines += [f"rlabel {layer} {x1} {y1} {x2} {y2} 0 {text}", f"port {i} nsew"]
    lines.append("<< end >>")
    Path(path).write_text("\n".join(lines) + "\n")


# a: metal2 line with a via2 at its right end and a metal3 trunk up from it;
# b: a metal3 stub that touches a's metal2 with no via (another net)
LAYERS = {
    "metal2": [(0, 0, 200, 28), (228, 0, 260, 28)],
    "via2": [(200, 0, 228, 28)],
    "metal3": [(200, 28, 268, 1000), (100, 28, 168, 400)],
}


def write(tmp_path, layers=LAYERS, labels=(("metal2", (10, 5, 20, 15), "a"), ("metal3", (114, 100, 154, 140), "b")),
          uses=()):
    folder = tmp_path / "blk"
    folder.mkdir(exist_ok=True)
    mag(folder / "blk.mag", layers, labels, uses)
    return folder


def test_reach_follows_the_via_not_a_touching_metal3(tmp_path):
    sub = Subcell(write(tmp_path), "blk", "x1", {"a": "na", "b": "nb"})
    got = sorted((r.x1, r.y1, r.x2, r.y2) for r in sub.reach("a", "metal3"))
    assert got == [(200, 28, 268, 1000)]
    assert sorted((r.x1, r.y1, r.x2, r.y2) for r in sub.reach("b", "metal3")) == [(100, 28, 168, 400)]


def test_reach_moves_with_the_placement(tmp_path):
    sub = Subcell(write(tmp_path), "blk", "x1", {"a": "na"})
    sub.ox, sub.oy = 1000, -50
    assert [(r.x1, r.y1) for r in sub.reach("a", "metal3")] == [(1200, -22)]


def test_reach_from_a_label_on_metal1_fails(tmp_path):
    folder = write(tmp_path, labels=(("metal1", (10, 5, 20, 15), "a"),))
    with pytest.raises(LayoutError, match="metal1"):
        Subcell(folder, "blk", "x1", {"a": "na"}).reach("a", "metal3")


def test_a_port_without_a_label_fails(tmp_path):
    with pytest.raises(LayoutError, match="no label for port c"):
        Subcell(write(tmp_path), "blk", "x1", {"a": "na", "c": "nc"})


def test_a_missing_subcell_names_its_make_target(tmp_path):
    with pytest.raises(LayoutError, match=r"make .*blk\.gds"):
        Subcell(tmp_path / "blk", "blk", "x1", {})


def test_a_rotated_use_fails(tmp_path):
    folder = write(tmp_path, uses=(("leaf", "l1", "0 -1 0 1 0 0"),))
    mag(folder / "leaf.mag", {"metal3": [(0, 0, 10, 10)]})
    with pytest.raises(LayoutError, match="rotated"):
        Subcell(folder, "blk", "x1", {"a": "na"})


def test_a_used_cells_shapes_come_moved(tmp_path):
    folder = write(tmp_path, uses=(("leaf", "l1", "1 0 500 0 1 700"),))
    mag(folder / "leaf.mag", {"metal4": [(0, 0, 10, 10)]})
    sub = Subcell(folder, "blk", "x1", {"a": "na"})
    assert [(r.x1, r.y1, r.x2, r.y2) for r in sub.shapes("metal4")] == [(500, 700, 510, 710)]


# ---------------------------------------------------------------- clear and access


def test_clear_refuses_one_unit_inside_the_spacing_and_takes_it_at_the_spacing():
    shape = [Rect(0, 0, 100, 100)]
    integrator.clear(Rect(160, 0, 240, 100), shape, 60, "w")          # 60 apart: met4.2 met
    with pytest.raises(LayoutError, match="within 60"):
        integrator.clear(Rect(159, 0, 239, 100), shape, 60, "w")
    with pytest.raises(LayoutError, match="within 60"):
        integrator.clear(Rect(0, -139, 100, -41), shape, 60, "w")   # below, one unit inside


def test_access_takes_a_met3_labels_centre(tmp_path):
    sub = Subcell(write(tmp_path), "blk", "x1", {"b": "nb"})
    assert integrator.access(sub, "b") == (134, 120)


def test_access_from_metal2_takes_the_tallest_wide_met3(tmp_path):
    sub = Subcell(write(tmp_path), "blk", "x1", {"a": "na"})
    assert integrator.access(sub, "a") == (234, 514)


def test_access_fails_where_no_met3_takes_a_via3(tmp_path):
    narrow = dict(LAYERS, metal3=[(200, 28, 262, 1000), (100, 28, 168, 400)])   # 62 wide, a via3 needs 64
    sub = Subcell(write(tmp_path, layers=narrow), "blk", "x1", {"a": "na"})
    with pytest.raises(LayoutError, match="wide enough"):
        integrator.access(sub, "a")


# ---------------------------------------------------------------- the floorplan's check


@pytest.fixture()
def parts():
    sizing = load_sizing(ROOT / "designs" / "integrator" / "integrator.sizing.json")
    topo = load_topology("integrator")
    plan = integrator.Floorplan("integrator")
    return sizing, topo, plan


def made(sizing, topo, plan):
    return devices.make_devices(sizing, topo, plan.ties, plan.drawn)


def test_the_committed_devices_pass_the_check(parts):
    sizing, topo, plan = parts
    plan.check(made(sizing, topo, plan))
    assert [d.name for d in plan.chain] == [f"R{i}" for i in range(1, 11)]
    assert plan.cap.name == "CI" and plan.sw.name == "MRS" and plan.rail == "vss"
    assert plan.cap.params["ccov"] == integrator.CCOV


def drop(sizing, topo, name, rejoin):
    """The sizing and topology without device NAME; REJOIN (device, terminal, net) closes the gap."""
    sizing, topo = copy.deepcopy(sizing), copy.deepcopy(topo)
    del sizing["devices"][name]
    del topo["devices"][name]
    if rejoin:
        dev, term, net = rejoin
        topo["devices"][dev][1][term] = net
    return sizing, topo


def test_an_odd_chain_fails(parts):
    sizing, topo, plan = parts
    sizing, topo = drop(sizing, topo, "R10", ("R9", "z", "vss"))
    with pytest.raises(LayoutError, match="an even number"):
        plan.check(made(sizing, topo, plan))


def test_a_broken_chain_fails(parts):
    sizing, topo, plan = parts
    sizing, topo = drop(sizing, topo, "R5", None)
    with pytest.raises(LayoutError, match="one chain .* \\(at r4\\)"):
        plan.check(made(sizing, topo, plan))


def test_a_switch_beside_the_mim_fails(parts):
    sizing, topo, plan = parts
    topo = copy.deepcopy(topo)
    topo["devices"]["MRS"][1]["d"] = "vstart"
    with pytest.raises(LayoutError, match="does not span CI"):
        plan.check(made(sizing, topo, plan))


def test_a_size_among_the_drawing_parameters_fails(parts):
    sizing, topo, plan = parts
    with pytest.raises(LayoutError, match="or a size"):
        devices.make_devices(sizing, topo, plan.ties, {"CI": {"w": 20}})
    with pytest.raises(LayoutError, match="no such device"):
        devices.make_devices(sizing, topo, plan.ties, {"C9": {"ccov": 5}})


# ---------------------------------------------------------------- the built layout


def test_the_built_integrator_places_the_otas_layout_once():
    out = ROOT / "build" / "integrator"
    if not (out / "integrator.mag").is_file():
        pytest.fail("build/integrator/integrator.mag is missing: run `make layout` first")
    text = (out / "integrator.mag").read_text()
    assert re.findall(r"^use ota\s+(\S+)\s+(\S+)$", text, re.M) == [("xota", "../ota")]
    ota_cells = {re.match(r"use (\S+)", line).group(1)
                 for line in (ROOT / "build" / "ota" / "ota.mag").read_text().splitlines() if line.startswith("use ")}
    own = {p.stem for p in out.glob("*.mag")}
    assert not own & (ota_cells | {"ota"}), "a cell of the OTA was written into build/integrator/"


def test_the_layout_script_writes_only_the_integrators_cells():
    script = ROOT / "build" / "integrator" / "integrator.tcl"
    if not script.is_file():
        pytest.fail("build/integrator/integrator.tcl is missing: run `make layout` first")
    text = script.read_text()
    assert "writeall force {*}$ours" in text and "\n    writeall force\n" not in text
    assert "cellname filepath ota ../ota" in text
