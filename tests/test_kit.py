"""What the kit's generators can draw (bowgm/kit.py): limits read from Magic's sky130 device
generators, and the sizer's check of every drawn size against them (issue: device limits)."""
import pytest

from bowgm import kit


def mos(model, w_finger, l_um, nf=2):
    return {"model": f"sky130_fd_pr__{model}", "w_um": round(w_finger * nf, 6), "l_um": l_um, "nf": nf,
            "w_finger_um": w_finger}


def test_limits_of_the_generators():
    assert kit.generator_limits("sky130_fd_pr__nfet_01v8") == {"wmin": 0.42, "lmin": 0.15, "wmax": None, "lmax": None}
    assert kit.generator_limits("sky130_fd_pr__pfet_01v8_lvt")["lmin"] == 0.35
    assert kit.generator_limits("sky130_fd_pr__cap_mim_m3_1") == {"wmin": 2.0, "lmin": 2.0, "wmax": 30.0, "lmax": 30.0}
    assert kit.generator_limits("sky130_fd_pr__res_xhigh_po_0p35")["lmin"] == 0.5


@pytest.mark.parametrize("name, dev, words", [
    ("M1", mos("nfet_01v8_lvt", 0.415, 1.0), "M1: w = 0.415 um is under the kit generator's smallest, 0.42 um"),
    ("M5", mos("pfet_01v8_lvt", 3.0, 0.345), "M5: l = 0.345 um is under the kit generator's smallest, 0.35 um"),
    ("Cc", {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": 30.005, "l_um": 20.0}, "Cc: w = 30.005 um is over"),
    ("Cc", {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": 20.0, "l_um": 1.995}, "Cc: l = 1.995 um is under"),
    ("Rz", {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": 0.35, "l_um": 0.495}, "Rz: l = 0.495 um is under"),
    ("M7", mos("nfet_01v8", 4.0025, 2.0), "M7: w = 4.0025 um is off the 0.005 um grid"),
])
def test_a_size_just_past_a_limit_names_the_device(name, dev, words):
    with pytest.raises(kit.DrawError, match=words.replace("(", r"\(")):
        kit.check_drawable({name: dev})


@pytest.mark.parametrize("name, dev", [
    ("M1", mos("nfet_01v8_lvt", 0.42, 0.15)),
    ("M5", mos("pfet_01v8_lvt", 3.0, 0.35)),
    ("Cc", {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": 30.0, "l_um": 2.0}),
    ("Rz", {"model": "sky130_fd_pr__res_xhigh_po_0p35", "w_um": 0.35, "l_um": 0.5}),
])
def test_a_size_at_the_limit_passes(name, dev):
    kit.check_drawable({name: dev})


def test_missing_generator_file_or_device_fails(tmp_path):
    with pytest.raises(kit.DrawError, match="cannot read"):
        kit.generator_limits("sky130_fd_pr__nfet_01v8", tmp_path / "no-such.tcl")
    (tmp_path / "g.tcl").write_text("proc sky130::other_defaults {} {\n    return {w 1 l 1}\n}\n")
    with pytest.raises(kit.DrawError, match="no generator defaults"):
        kit.generator_limits("sky130_fd_pr__nfet_01v8", tmp_path / "g.tcl")


def test_the_committed_sizing_is_drawable():
    import json
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    kit.check_drawable(json.loads((root / "designs" / "ota" / "ota.sizing.json").read_text())["devices"])
