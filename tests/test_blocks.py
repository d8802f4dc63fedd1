"""The structure for several blocks (architecture 12.5): the block files of designs/NAME/
(bowgm.designs), the sizing reader against a block's topology, the one schematic generator
netlist/build.py (a block with a subcell), layout/check.py taking the block, the device
tables' corners from every locked limits file, the faults' patches against the moved files,
and the Makefile's BLOCKS."""
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bowgm import char, designs, proof
from bowgm.designs import DesignError, load_block, load_topology
from bowgm.sizing import SizingError, load_sizing
from bowgm.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
PYHDL = os.environ.get("PYHDL", str(ROOT / ".venv-hdl" / "bin" / "python"))


# ---------------------------------------------------------------- the OTA's files


def test_the_ota_block():
    b = load_block("ota")
    assert b["cell"] == "ota" and b["config"] == "signoff/ota.toml"
    assert b["ports"] == ["vdd", "vss", "inp", "inn", "out", "en"]
    assert b["pins"]["out"][0] == "out" and b["pins"]["vdd"][0] == "supply"
    assert b["pair"] == {"M1": "inn", "M2": "inp"}
    assert list(b["proof"]) == ["gain_db", "ugf_mhz", "pm_deg", "slew_rise_vus", "slew_fall_vus", "idd_ua"]
    assert b["proof"]["gain_db"] == ("loop", "gain_db", "gain_db", "db", 3.0)
    assert b["proof"]["idd_ua"] == ("supply", "idd_ua", "idd_ua", "rel", 0.10)
    assert b["subcells"] == []
    assert designs.names() == sorted(p.parent.name for p in (ROOT / "designs").glob("*/block.toml"))


def test_the_ota_topology():
    t = load_topology("ota", ports=load_block("ota")["ports"])
    assert list(t["devices"])[:3] == ["M1", "M2", "M3"]
    assert t["devices"]["M1"] == ("mos", {"d": "d1", "g": "inn", "s": "tail", "b": "vss"})
    assert t["devices"]["MENS"] == ("mos", {"d": "rt", "g": "enb", "s": "vdd", "b": "vdd"})
    assert designs.nets_of(t, "res") == {"Rz": ("n1", "nz", "vss"), "RB": ("rt", "nb", "vss")}
    assert designs.nets_of(t, "cap") == {"Cc": ("nz", "out")}
    assert t["instances"] == {}


def test_the_config_names_the_blocks_files():
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    cell = config["cell"][0]
    b = load_block("ota")
    assert cell["name"] == b["cell"] and cell["ports"].split() == b["ports"]
    assert all(bench["deck"].startswith("benches/ota/") for bench in config["bench"])
    assert all((ROOT / bench["deck"]).is_file() for bench in config["bench"])


# ---------------------------------------------------------------- garbled block files


def block_root(tmp_path, block=None, topology=None, name="ota"):
    """A project root in tmp_path with designs/NAME/ holding the OTA's files, one of them replaced."""
    folder = tmp_path / "designs" / name
    folder.mkdir(parents=True)
    (folder / "block.toml").write_text(block if block is not None else (ROOT / "designs/ota/block.toml").read_text())
    (folder / "topology.toml").write_text(topology if topology is not None else (ROOT / "designs/ota/topology.toml").read_text())
    return tmp_path


OTA_BLOCK = (ROOT / "designs" / "ota" / "block.toml").read_text()
OTA_TOPOLOGY = (ROOT / "designs" / "ota" / "topology.toml").read_text()


@pytest.mark.parametrize("old, new, words", [
    ('cell = "ota"', 'cell = "comparator"', "cell 'comparator' is not the folder's name 'ota'"),
    ('cell = "ota"', "", "missing key 'cell'"),
    ('config = "signoff/ota.toml"', 'config = "signoff/ota.toml"\nconfg = "x"', "unknown key 'confg'"),
    ('{ name = "en", kind = "in",', '{ name = "en", kind = "input",', "pins[5].kind 'input'"),
    ('{ name = "en", kind = "in",', '{ name = "vdd", kind = "in",', "pin 'vdd' listed twice"),
    ('M2 = "inp"', 'M2 = "inplus"', "'pair' must map each device"),
    ('tolerance = 0.10', 'tolerance = -0.10', "'proof.idd_ua.tolerance' -0.1 is not a positive number"),
    ('tolerance = 0.10', 'tolerance = "10 %"', "'proof.idd_ua.tolerance' '10 %'"),
    ('kind = "db"', 'kind = "dB"', "'proof.gain_db.kind' 'dB'"),
    ('predicted = "pm_deg"\n', '', "'proof.pm_deg' must hold bench, simulated, predicted, kind and tolerance"),
    ('predicted = "pm_deg"\n', 'predicted = "pm_deg"\nnth = 0\n', "'proof.pm_deg.nth' 0 is not a whole number from 1"),
    ('predicted = "pm_deg"\n', 'predicted = "pm_deg"\nnth = "2"\n', "'proof.pm_deg.nth' '2' is not a whole number from 1"),
    ('[proof.gain_db]', '[proof.gain_db', "garbled"),
])
def test_a_garbled_block_file_fails_naming_the_key(tmp_path, old, new, words):
    fails_naming(tmp_path, "block.toml", old, new, words)


def test_a_missing_block_fails_naming_the_file(tmp_path):
    with pytest.raises(DesignError, match="designs/nokit/block.toml: cannot read"):
        load_block("nokit", tmp_path)


@pytest.mark.parametrize("old, new, words", [
    ("[cap]", "[caps]", "unknown section 'caps'"),
    ('Cc = { top = "nz", bottom = "out" }', 'Cc = { top = "nz", bot = "out" }', "cap.Cc must give exactly the nets top, bottom"),
    ('M1 = { d = "d1", g = "inn", s = "tail", b = "vss" }', 'M1 = { d = "d1", g = "inn", s = "tail" }', "mos.M1 must give exactly"),
    ('RB = { a = "rt", z = "nb", b = "vss" }', 'M1 = { a = "rt", z = "nb", b = "vss" }', "device 'M1' listed twice"),
    ('M2 = { d = "n1", g = "inp", s = "tail", b = "vss" }', 'M2 = { d = "n1", g = "inpx", s = "tail", b = "vss" }',
     "port 'inp' is on no device or instance"),
    ('M5 = { d = "out", g = "n1", s = "vdd", b = "vdd" }', 'M5 = { d = "out", g = 1, s = "vdd", b = "vdd" }', "'mos.M5.g' must be a name"),
    ("[cap]", '[instance.x1]\ncell = "ota"\n\n[cap]', "instance.x1 must hold exactly cell and nets"),
])
def test_a_garbled_topology_fails_naming_the_key(tmp_path, old, new, words):
    fails_naming(tmp_path, "topology.toml", old, new, words)


def fails_naming(tmp_path, which, old, new, words):
    """The OTA's WHICH file with OLD made NEW fails, naming the file and WORDS."""
    text = OTA_BLOCK if which == "block.toml" else OTA_TOPOLOGY
    assert old in text
    edited = text.replace(old, new, 1)
    root = block_root(tmp_path, **({"block": edited} if which == "block.toml" else {"topology": edited}))
    with pytest.raises(DesignError) as err:
        load_topology("ota", root, ports=load_block("ota", root)["ports"])
    assert which in str(err.value) and words in str(err.value)


# ---------------------------------------------------------------- the sizing against the topology


def test_a_sizing_of_an_unknown_cell_fails(tmp_path):
    text = (ROOT / "designs" / "ota" / "ota.sizing.json").read_text()
    (tmp_path / "s.json").write_text(text.replace('"cell": "ota"', '"cell": "nokit"', 1))
    with pytest.raises(SizingError, match="s.json: cell 'nokit': .*designs/nokit/topology.toml: cannot read"):
        load_sizing(tmp_path / "s.json")
    (tmp_path / "t.json").write_text(text.replace('"cell": "ota"', '"block": "ota"', 1))
    with pytest.raises(SizingError, match="t.json: missing key 'cell'"):
        load_sizing(tmp_path / "t.json")


def test_a_sizing_without_a_device_of_the_topology_fails(tmp_path):
    """A topology with a device the sizing lacks (the sizing of the OTA read as that block)."""
    root = block_root(tmp_path, topology=OTA_TOPOLOGY + '\n[mos.MX]\nd = "out"\ng = "en"\ns = "vss"\nb = "vss"\n')
    with pytest.raises(SizingError, match="ota.sizing.json: missing device 'MX'"):
        load_sizing(ROOT / "designs" / "ota" / "ota.sizing.json", root)
    root2 = block_root(tmp_path / "two", topology=OTA_TOPOLOGY.replace('MPDO = { d = "out", g = "enb", s = "vss", b = "vss" }\n', ""))
    with pytest.raises(SizingError, match="ota.sizing.json: unknown device 'MPDO'"):
        load_sizing(ROOT / "designs" / "ota" / "ota.sizing.json", root2)


# ---------------------------------------------------------------- netlist/build.py


def run_build(*args):
    return subprocess.run([PYHDL, "netlist/build.py", *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_the_generator_refuses_a_sizing_of_another_block(tmp_path):
    out = tmp_path / "x.spice"
    done = run_build("comparator", ROOT / "designs/ota/ota.sizing.json", out)
    assert done.returncode == 1 and "sizes cell 'ota', not block 'comparator'" in done.stderr
    assert not out.exists()
    done = run_build("ota", ROOT / "designs/ota/ota.sizing.json")
    assert done.returncode == 2 and "usage" in done.stderr


WRAP_BLOCK = '''cell = "wrap"
title = "a test block: the OTA as a subcell with a load resistor"
config = "signoff/wrap.toml"
subcells = ["ota"]
pins = [
  { name = "vdd", kind = "supply", use = "supply" },
  { name = "vss", kind = "supply", use = "ground" },
  { name = "a", kind = "in", use = "input" },
  { name = "y", kind = "out", use = "output" },
]
'''
WRAP_TOPOLOGY = '''[res]
RL = { a = "y", z = "vss", b = "vss" }

[instance.xota]
cell = "ota"
nets = { vdd = "vdd", vss = "vss", inp = "a", inn = "y", out = "y", en = "vdd" }
'''
WRAP_SIZING = '''{"cell": "wrap", "devices": {"RL": {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": 0.35, "l_um": 7.5}}}'''


def wrap_root(tmp_path, topology=WRAP_TOPOLOGY):
    root = block_root(tmp_path)
    shutil.copy(ROOT / "designs" / "ota" / "ota.sizing.json", root / "designs" / "ota" / "ota.sizing.json")
    block_root(tmp_path, block=WRAP_BLOCK, topology=topology, name="wrap")
    (root / "wrap.sizing.json").write_text(WRAP_SIZING)
    return root


BUILD_IN = """import sys
sys.path.insert(0, {netlist!r})
import build, hdl21 as h
from bowgm.sizing import load_sizing
root = {root!r}
h.netlist(build.build("wrap", load_sizing(root + "/wrap.sizing.json", root), root=root), sys.stdout, fmt="spice")
"""


def test_a_block_with_a_subcell(tmp_path):
    """The OTA as an instance: its subcircuit is written once from its own topology and
    committed sizing, and the instance joins its ports by name."""
    root = wrap_root(tmp_path)
    done = subprocess.run([PYHDL, "-c", BUILD_IN.format(netlist=str(ROOT / "netlist"), root=str(root))],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = done.stdout
    assert text.count(".SUBCKT ota") == 1 and ".SUBCKT wrap" in text
    lines = text.splitlines()
    i = lines.index("xxota")   # Hdl21 writes an instance over lines: name, + nets, + subcircuit
    assert lines[i + 1].split() == ["+", "vdd", "vss", "a", "y", "y", "vdd"] and lines[i + 2].split() == ["+", "ota"]
    assert "xRL" in lines


def test_an_instance_missing_a_port_fails(tmp_path):
    root = wrap_root(tmp_path, WRAP_TOPOLOGY.replace(', en = "vdd"', ""))
    done = subprocess.run([PYHDL, "-c", BUILD_IN.format(netlist=str(ROOT / "netlist"), root=str(root))],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "instance xota joins" in done.stderr


# ---------------------------------------------------------------- layout/check.py takes the block


def test_the_layout_check_of_an_unknown_block_cannot_run():
    done = subprocess.run([sys.executable, "layout/check.py", "nokit", "build/ota/ota.gds"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout.startswith("MISS cannot run: ") and "designs/nokit/block.toml" in done.stdout
    done = subprocess.run([sys.executable, "layout/check.py", "build/ota/ota.gds"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "usage" in done.stderr


def test_a_pair_of_one_device_cannot_run():
    sys.path.insert(0, str(ROOT / "layout"))
    import check
    with pytest.raises(check.CantRun, match="the input pair must be two devices, not M1"):
        check.Checker(ROOT / "build" / "ota" / "ota.gds", {"M1": "inn"})


# ---------------------------------------------------------------- corners of every limits file


LIMITS = """kind = "analog"
kit = "{kit}"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {{cload = 1e-12}}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = {vdd}
temp = 125
res = "high"
params = {{cload = 2e-12}}
"""


def write_limits(folder, name, kit="sky130", vdd=1.62):
    path = folder / f"{name}.limits.toml"
    path.write_text(LIMITS.format(kit=kit, vdd=vdd))
    return path


def test_the_locked_files_share_three_corners():
    paths = char.limits_paths(ROOT)
    assert paths == sorted(f"signoff/{p.name}" for p in (ROOT / "signoff").glob("*.limits.toml")) and len(paths) >= 4
    merged = char.all_corners([ROOT / p for p in paths])
    assert [c["name"] for c in merged["corner"]] == ["tt", "ss_hot", "ff_cold"]
    assert merged["kit"] == "sky130"


def test_corners_that_differ_fail_naming_both_files(tmp_path):
    a, b = write_limits(tmp_path, "a"), write_limits(tmp_path, "b", vdd=1.6)
    for first, second in ((a, b), (b, a)):
        with pytest.raises(SpiceError) as err:
            char.all_corners([first, second])
        assert f"{first} and {second} disagree on corner ss_hot: vdd" in str(err.value)
    c = write_limits(tmp_path, "c", kit="nokit")
    with pytest.raises(SpiceError, match=f"{a} and {c} disagree on the kit: sky130 against nokit"):
        char.all_corners([a, c])
    merged = char.all_corners([a, write_limits(tmp_path, "d")])
    assert [x["name"] for x in merged["corner"]] == ["tt", "ss_hot"]
    assert merged["corner"][0]["params"] == {"cload": 1e-12}


def test_a_res_left_nominal_agrees_with_nom(tmp_path):
    a = write_limits(tmp_path, "a")
    b = tmp_path / "b.limits.toml"
    b.write_text(a.read_text().replace('res = "high"', 'res = "high"\ncap = "nom"'))
    assert len(char.all_corners([a, b])["corner"]) == 2


def test_no_limits_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no signoff/\\*.limits.toml"):
        char.limits_paths(tmp_path)


def test_study_corners_that_differ_fail_naming_both_files(tmp_path):
    spec = (ROOT / "designs" / "ota" / "spec.toml").read_text()
    a, b = tmp_path / "a.toml", tmp_path / "b.toml"
    a.write_text(spec)
    b.write_text(spec.replace('temp = "-40 C"', 'temp = "-30 C"'))
    for first, second in ((a, b), (b, a)):
        with pytest.raises(SpiceError, match=f"{first} and {second} disagree on study corner ss_cold"):
            char.all_study([first, second])
    got = char.all_study([a, a])
    assert [(c["name"], c["spec"]) for c in got] == [("ss_cold", str(a)), ("ff_hot", str(a))]


def test_each_blocks_spec_gives_the_tables_lengths():
    assert designs.spec_paths(ROOT) == sorted(f"designs/{p.parent.name}/spec.toml"
                                              for p in (ROOT / "designs").glob("*/spec.toml"))
    assert "designs/ota/spec.toml" in designs.spec_paths(ROOT)


# ---------------------------------------------------------------- faults and the Makefile


def fault_patches():
    out = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                out.append(fault["patch"])
    return out


@pytest.mark.parametrize("patch", fault_patches())
def test_each_faults_patch_applies_to_the_tree(patch):
    text = (ROOT / patch).read_text()
    assert text.startswith("Deliberate test bug"), patch
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", patch], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_block_without_its_configuration_is_an_error():
    done = subprocess.run(["make", "-n", "netlist", "BLOCKS=ota nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "block nokit of BLOCKS has no signoff/nokit.toml" in done.stderr
    done = subprocess.run(["make", "-n", "netlist"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_the_proofs_files_are_the_blocks():
    p = proof.paths("comparator")
    assert p["report"] == "doc/reports/proof-comparator.md" and p["sizing"] == "designs/comparator/comparator.sizing.json"
    assert proof.paths("ota")["netlist"] == "build/ota/ota.spice"


def test_every_blocks_datasheet_is_a_generated_output():
    from bowgm.stamp import generated
    assert generated("doc/ota-datasheet.md") and generated("doc/comparator-datasheet.md")
    assert not generated("doc/sub/ota-datasheet.md") and not generated("doc/design_review.rst")
    assert not generated("doc/ota-datasheet.rst")
