"""make mc's own pieces (bowgm.mc): the sample reader, the statistics, the agreement limit
and the kit's mismatch parameters."""
import math

import pytest

from bowgm import mc

SAMPLE = "Circuit: * offset\nvos_mv = {v}\n"


def write_samples(tmp_path, values, garble=None):
    for i, v in enumerate(values, 1):
        d = tmp_path / f"tt_sample_{i}"
        d.mkdir()
        text = SAMPLE.format(v=v) if i != garble else "vos_mv = nan\n"
        (d / "run.log").write_text(text)
    return tmp_path


def test_stats_of_known_samples(tmp_path):
    values = mc.read_samples(write_samples(tmp_path, [1.0, -1.0, 3.0, -3.0]), 4)
    mean, sigma = mc.stats(values)
    assert mean == 0.0
    assert sigma == pytest.approx(math.sqrt(20 / 3), rel=1e-12)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(mc.McError, match="no log for sample 3"):
        mc.read_samples(write_samples(tmp_path, [1.0, 2.0]), 3)


def test_garbled_sample_fails(tmp_path):
    with pytest.raises(mc.McError, match="unparsed result line"):
        mc.read_samples(write_samples(tmp_path, [1.0, 2.0, 3.0], garble=2), 3)


@pytest.mark.parametrize("sampled, ok", [(1.299, True), (0.701, True), (1.301, False), (0.699, False)])
def test_agreement_limit(sampled, ok):
    assert mc.agree(sampled, 1.0)[0] == ok


def test_kit_mismatch_of_the_pair_and_loads():
    a = mc.kit_mismatch("sky130", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"])
    assert a["sky130_fd_pr__nfet_01v8_lvt"] > 0 and a["sky130_fd_pr__pfet_01v8_lvt"] > 0
    with pytest.raises(mc.McError, match="no sw_mm_vth0_nokit_device"):
        mc.kit_mismatch("sky130", ["nokit_device"])
    # Pelgrom: sigma_Vt = A_VT/sqrt(W L); W = 20 um, L = 2 um: A_VT/sqrt(40)
    dev = {"w_um": 20.0, "l_um": 2.0}
    assert mc.sigma_vt(a["sky130_fd_pr__nfet_01v8_lvt"], dev) == pytest.approx(a["sky130_fd_pr__nfet_01v8_lvt"] / math.sqrt(40))
