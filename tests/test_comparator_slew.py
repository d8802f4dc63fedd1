"""The comparator's rising-slew model (bowgm.blocks.comparator.rise_slew, pair_split; the
formulas triode_fraction and bias_kick) against hand figures, each of which a factor of 2
fails; a current that stops out short of 80% and garbled arguments must fail (and predict()
gives such an edge no slope, 0, with its other figures unchanged); the model's
step equals the slew bench's.
"""
import math
import re
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

from bowgm import search
from bowgm.blocks import comparator
from bowgm.equations import bias_kick, triode_fraction
from bowgm.size import read_limits
from bowgm.sizing import load_sizing
from bowgm.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
KIND = ("pfet_01v8_lvt", 1.0)


class Flat:
    """A stand-in table: M5's current and gm/ID as functions of VGS."""

    def __init__(self, current, gm_id):
        self.current, self.gm_id = current, gm_id

    def sweep_at_vgs(self, flavour, l_um, w_um, vgs):
        vgs = np.asarray(vgs, dtype=float)
        return np.array([self.current(v) for v in vgs]), np.full(vgs.shape, self.gm_id)


def test_triode_fraction_hand_figure():
    # VSD = 0.37 V, Vdsat = 0.82 V: x = 0.45122, x (2 - x) = 0.69884
    assert triode_fraction(0.37, 0.82) == approx(0.69884, rel=1e-4)
    assert triode_fraction(0.37, 0.82) != approx(2 * 0.69884, rel=0.3)
    assert triode_fraction(0.82, 0.82) == 1.0 and triode_fraction(0.9, 0.82) == 1.0
    assert 0.999 < triode_fraction(0.819, 0.82) < 1.0


@pytest.mark.parametrize("vds, vdsat", [(-0.1, 0.8), (0.0, 0.8), (0.3, float("nan")), (0.3, None), (0.3, 0.0)])
def test_triode_fraction_refuses_a_garbled_argument(vds, vdsat):
    with pytest.raises(ValueError, match="triode_fraction"):
        triode_fraction(vds, vdsat)


def test_bias_kick_hand_figure():
    # (4 fF x 0.9 V + 161 fF x 0.109 V / 2)/530 fF = (3.6 + 8.7745) fC/530 fF = 23.348 mV
    assert bias_kick(0.9, 4e-15, 161e-15, 0.109, 530e-15) == approx(23.348e-3, rel=1e-4)
    assert bias_kick(0.9, 4e-15, 161e-15, 0.109, 530e-15) != approx(2 * 23.348e-3, rel=0.3)
    # out still at 0: the channel's charge alone, 8.7745 fC/530 fF
    assert bias_kick(0.0, 4e-15, 161e-15, 0.109, 530e-15) == approx(16.556e-3, rel=1e-4)


@pytest.mark.parametrize("v_out, c_nb", [(-0.1, 530e-15), (0.9, 0.0), (float("inf"), 530e-15)])
def test_bias_kick_refuses_a_garbled_argument(v_out, c_nb):
    with pytest.raises(ValueError, match="bias_kick"):
        bias_kick(v_out, 4e-15, 161e-15, 0.109, c_nb)


def test_rise_at_a_steady_current_is_the_net_current_over_c():
    # VSG already at its largest, M5 saturated (Vdsat 20 mV): (50 - 10) uA/20 fF = 2000 V/us
    tab = Flat(lambda v: 50e-6, 100.0)
    got = comparator.rise_slew(tab, KIND, 2.0, 1.2, 1.2, 0.5e9, 20e-15, 1.8, lambda v: 10e-6)
    assert got == approx(2000e6, rel=1e-9)
    assert got != approx(2 * 2000e6, rel=0.3)


def test_rise_with_m5_in_its_triode_region_is_the_integral():
    # Vdsat = 2/(gm/ID) = 2 V > vdd: out charged by I5 x(2 - x), x = (vdd - v)/Vdsat, no sink;
    # t = C Vdsat/(2 I5) [ln(x/(2 - x))] from x = 0.18 (80%) to 0.72 (20%)
    c, i5, vdsat = 20e-15, 50e-6, 2.0
    t = c * vdsat / (2 * i5) * (math.log(0.72 / 1.28) - math.log(0.18 / 1.82))
    tab = Flat(lambda v: i5, 1.0)
    got = comparator.rise_slew(tab, KIND, 2.0, 1.2, 1.2, 0.5e9, c, 1.8, lambda v: 0.0)
    assert got == approx(1.08 / t, rel=1e-3)
    assert got != approx(2 * 1.08 / t, rel=0.3)


def test_rise_during_the_ramp_of_vsg():
    # I5 = k (VSG - VSG0), VSG rising at r: v = k r t^2/(2 C); 20% and 80% of 1.8 V at
    # t = sqrt(2 C v/(k r)): 0.5367 and 1.0733 ns, so 1.08 V/0.5367 ns = 2012 V/us
    k, r, c = 100e-6, 0.5e9, 20e-15
    t20, t80 = (math.sqrt(2 * c * v / (k * r)) for v in (0.36, 1.44))
    tab = Flat(lambda v: k * (v - 0.5), 100.0)
    got = comparator.rise_slew(tab, KIND, 2.0, 0.5, 1.8, r, c, 1.8, lambda v: 0.0)
    assert got == approx(1.08 / (t80 - t20), rel=2e-2)
    assert got != approx(2 * 1.08 / (t80 - t20), rel=0.3)


def test_a_sink_stronger_than_the_source_stops_the_edge():
    tab = Flat(lambda v: 5e-6, 100.0)
    with pytest.raises(ValueError, match="short of 80%"):
        comparator.rise_slew(tab, KIND, 2.0, 1.2, 1.2, 0.5e9, 20e-15, 1.8, lambda v: 10e-6)


def test_the_edge_stopped_by_the_triode_region_fails():
    # I5 x(2 - x) with Vdsat = 2 V falls to the sink's 20 uA at x = 0.225 (out = 1.35 V < 1.44 V)
    tab = Flat(lambda v: 50e-6, 1.0)
    with pytest.raises(ValueError, match="short of 80%"):
        comparator.rise_slew(tab, KIND, 2.0, 1.2, 1.2, 0.5e9, 20e-15, 1.8, lambda v: 20e-6)


@pytest.fixture(scope="module")
def pair_tt():
    dev = load_sizing(ROOT / "designs/comparator/comparator.sizing.json")["devices"]
    tab = Tables(ROOT / "tables", "tt")
    (_, i7, _), _ = search.drawn_points(tab, dev, 1.8)
    return tab, search.geometry(dev, "M1"), i7


def test_pair_split_meets_its_vid(pair_tt):
    tab, m1, i7 = pair_tt
    fl, l_um, w_um = m1
    def vgs(i):
        return tab.at_density(fl, l_um, i / (w_um / l_um))["vgs"]
    i2 = comparator.pair_split(tab, m1, i7, 0.1)
    assert vgs(i2) - vgs(i7 - i2) == approx(0.1, abs=1e-6)
    assert comparator.pair_split(tab, m1, i7, 0.0) == approx(i7 / 2, rel=1e-6)


@pytest.mark.parametrize("small, large", [(0.05, 0.1), (0.02, 0.2)])
def test_pair_split_grows_with_vid(pair_tt, small, large):
    tab, m1, i7 = pair_tt
    assert comparator.pair_split(tab, m1, i7, small) < comparator.pair_split(tab, m1, i7, large)


def test_pair_split_against_the_schematic_run(pair_tt):
    # the slew bench on the schematic at tt (signoff sim signoff/comparator.toml slew
    # --schematic --corner tt, M1's drain current printed through the edge): M1 carried
    # 1.37 uA once inp stood 100 mV over inn; I7 - I2 from the table is 1.40 uA
    tab, m1, i7 = pair_tt
    i1 = i7 - comparator.pair_split(tab, m1, i7, comparator.STEP_V)
    assert i1 == approx(1.37e-6, rel=0.1)
    assert 2 * i1 != approx(1.37e-6, rel=0.1)


def test_the_model_steps_as_the_slew_bench_does():
    deck = (ROOT / "benches/comparator/slew.sp").read_text()
    m = re.search(r"^vinp inp inn pwl\(([^)]*)\)", deck, re.M)
    assert m, "benches/comparator/slew.sp: no pwl source vinp from inn"
    levels = [float(x) for x in m.group(1).split()[1::2]]
    # held below, then the rising edge's level over inn
    assert levels[0] < 0 and levels[2] == comparator.STEP_V


def test_an_edge_stopped_short_is_predicted_as_no_slope_and_keeps_the_other_figures(monkeypatch):
    # no row reads the rising slew: a stopped edge gives 0 there and leaves the search's figures
    sizing = load_sizing(ROOT / "designs/comparator/comparator.sizing.json")
    corner = next(c for c in read_limits(ROOT / "signoff/comparator.limits.toml")["corner"] if c["name"] == "tt")
    kept = comparator.predict(sizing, corner, ROOT / "tables")

    def stops(*args, **kwargs):
        raise ValueError("the rising edge stops near 1.2 V, short of 80% of vdd")

    monkeypatch.setattr(comparator, "rise_slew", stops)
    got = comparator.predict(sizing, corner, ROOT / "tables")
    assert kept["slew_rise_vus"] > 100 and got["slew_rise_vus"] == 0.0
    assert {k: v for k, v in got.items() if k != "slew_rise_vus"} == {k: v for k, v in kept.items()
                                                                       if k != "slew_rise_vus"}
