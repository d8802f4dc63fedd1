"""The sizing equations (bowgm.equations) against the lectures' own expressions at one point,
the slew limit, the CMIR range, argument errors and a units case against hand figures.

Each lecture expression below is written as the slide writes it (parallel resistances with
`par`, Ibias/2 per side, the unsimplified noise sum), not copied from the closed form.
"""
import math

import pytest
from pytest import approx

from bowgm.equations import (FORMULAS, InvertedRange, cg_gain, cg_rin, cg_rin_full, cmir,
                             cmir_high, cmir_low, cmrr_first_stage, cs_mirror_gain,
                             gbw, gds_from_lambda, gm_from_veff, miller_p1, miller_p2,
                             miller_p2_approx, miller_p3_rz, miller_zero, miller_zero_rz, pair_gain,
                             pair_gain_veff, sf_gain, sf_rout, slew_first, slew_limit,
                             slew_limiter, slew_out, thermal_noise, veff_from_gm_id,
                             veff_square_law, zero_offset_ratio)
from bowgm.equations.core import NON_NEGATIVE, SIGNED

K_B = 1.380649e-23


def par(a, b):
    """The lectures' a // b."""
    return a * b / (a + b)


# ---- One- and Two-Transistor Amplifiers ------------------------------------------------

def test_device_relations():
    # differential input stage, gain analysis: gm1,2 = 2 (Ibias/2)/Veff = Ibias/Veff;
    # Ibias = 10 uA, Veff = 0.1 V: 100 uS
    assert gm_from_veff(10e-6 / 2, 0.1) == approx(10e-6 / 0.1, rel=1e-12)
    assert gm_from_veff(5e-6, 0.1) == approx(100e-6, rel=1e-12)
    # gds = lambda_n Ibias/2: 0.02 /V x 5 uA = 0.1 uS
    assert gds_from_lambda(0.02, 10e-6 / 2) == approx(0.1e-6, rel=1e-12)
    # Veff = sqrt((2 Id/(mun Cox)) (L/W)): 5 uA, 250 uA/V^2, W/L = 4: 0.1 V
    assert veff_square_law(5e-6, 250e-6, 4.0) == approx(math.sqrt(2 * 5e-6 / 250e-6 * (1 / 4.0)), rel=1e-12)
    assert veff_square_law(5e-6, 250e-6, 4.0) == approx(0.1, rel=1e-12)
    # DR-5: gm/ID = 24 /V from the table gives Veff = 83.3 mV (architecture 5.2: 83 mV)
    assert veff_from_gm_id(24.0) == approx(2 * 5e-6 / (24.0 * 5e-6), rel=1e-12)
    assert veff_from_gm_id(24.0) == approx(0.083333333, rel=1e-6)


def test_gain_from_table_veff_is_positive():
    # DR-5: an lvt pair at gm/ID = 24 /V (VGS - Vt < 0 there) still has Veff = 83.3 mV, and the
    # pair's gain from it is positive: 2/((0.052 + 0.032) x 0.08333) = 285.7 (lambda at tt, 5.1)
    gain = pair_gain_veff(0.052, 0.032, veff_from_gm_id(24.0), 10e-6)
    assert gain > 0
    assert gain == approx(2 / ((0.052 + 0.032) * (2 / 24.0)), rel=1e-12)
    assert gain == approx(285.7142857, rel=1e-6)


def test_cs_mirror_gain():
    # common source limitations, current mirror biasing: Av = -gm1 (rds1 // rds2);
    # gm1 = 100 uS, rds1 = rds2 = 1 MOhm: -50
    assert cs_mirror_gain(100e-6, 1e-6, 1e-6) == approx(-100e-6 * par(1e6, 1e6), rel=1e-12)
    assert cs_mirror_gain(100e-6, 1e-6, 1e-6) == approx(-50.0, rel=1e-12)


def test_cg_gain_and_rin():
    # common gate: (gds1 + gds2) vout = (gds1 + gm1) vin; gm1 = 100 uS, gds1 = gds2 = 1 uS: 50.5
    av = cg_gain(100e-6, 1e-6, 1e-6)
    assert av == approx((1e-6 + 100e-6) / (1e-6 + 1e-6), rel=1e-12)
    assert av == approx(50.5, rel=1e-12)
    # rin = rds2/Av: 1 MOhm/50.5 = 19.80 kOhm; the slide's ~ 2/gm1 = 20 kOhm, 1% above it here
    assert cg_rin_full(100e-6, 1e-6, 1e-6) == approx(1e6 / 50.5, rel=1e-12)
    assert cg_rin(100e-6) == approx(20e3, rel=1e-12)
    assert cg_rin(100e-6) / cg_rin_full(100e-6, 1e-6, 1e-6) == approx(1.01, rel=1e-12)


def test_source_follower():
    # source follower: vout = (rds1 // rds2) gm1 (vin - vout); gm1 = 100 uS, rds1 = rds2 = 1 MOhm
    r = par(1e6, 1e6)
    assert sf_gain(100e-6, 1e-6, 1e-6) == approx(r * 100e-6 / (1 + r * 100e-6), rel=1e-12)
    assert sf_gain(100e-6, 1e-6, 1e-6) == approx(100 / 102, rel=1e-12)
    assert sf_rout(100e-6, 1e-6, 1e-6) == approx(1 / 102e-6, rel=1e-12)


def test_pair_gain_of_the_lab():
    # Homework and lab, sizing the differential stage: a differential gain of 500.
    # lambda_n = lambda_p = 0.02 /V, Veff1,2 = 0.1 V, Ibias = 10 uA:
    # Av = gm1,2/(lambda_n Ibias/2 + lambda_p Ibias/2) = 2/((lambda_n + lambda_p) Veff) = 500
    ibias, lam_n, lam_p, veff = 10e-6, 0.02, 0.02, 0.1
    lecture = (ibias / veff) / (lam_n * ibias / 2 + lam_p * ibias / 2)
    assert lecture == approx(500.0, rel=1e-12)
    assert pair_gain(100e-6, 0.1e-6, 0.1e-6) == approx(lecture, rel=1e-12)
    assert pair_gain_veff(lam_n, lam_p, veff, ibias) == approx(500.0, rel=1e-12)
    # the slide's square-law form: Av = sqrt(2 mun Cox)/((lambda_n + lambda_p) sqrt(Id)) sqrt(W/L),
    # 250 uA/V^2, Id = 5 uA, W/L = 4 (the Veff of 0.1 V above)
    square = math.sqrt(2 * 250e-6) / ((lam_n + lam_p) * math.sqrt(5e-6)) * math.sqrt(4.0)
    assert pair_gain_veff(lam_n, lam_p, veff_square_law(5e-6, 250e-6, 4.0), ibias) == approx(square, rel=1e-12)


def test_pair_gain_veff_does_not_depend_on_the_current():
    assert pair_gain_veff(0.052, 0.032, 0.083, 1e-6) == approx(pair_gain_veff(0.052, 0.032, 0.083, 1e-3), rel=1e-12)


def test_cmir_bounds():
    # CMIR: Vmc > VA,min + Vtn + Veff1,2 and VB = Vdd - |Veff3,4| - |Vtp|, Vmc < VB + Vtn.
    # VA,min = Veff7 = 0.1 V, Vtn = 0.48 V, Veff1 = 0.083 V, Vdd = 1.8 V, Veff3 = 0.15 V, Vtp = -0.47 V
    assert cmir_low(0.1, 0.48, 0.083) == approx(0.663, rel=1e-12)
    vb = 1.8 - abs(0.15) - abs(-0.47)
    assert cmir_high(1.8, 0.15, -0.47, 0.48) == approx(vb + 0.48, rel=1e-12)
    assert cmir_high(1.8, 0.15, 0.47, 0.48) == approx(1.66, rel=1e-12)


# ---- Operational Amplifier -------------------------------------------------------------

def test_zero_offset_ratio():
    # section II: for equal L and W4 = W5, W8 = W7/2
    assert zero_offset_ratio(16 / 2, 8 / 2) == approx(1.0, rel=1e-12)
    # the hand sizing: M7 16/2, M8 64/2 give 8; M4 6/1.5, M5 48/1.5 give 8
    assert zero_offset_ratio(16 / 2, 64 / 2) == approx((48 / 1.5) / (6 / 1.5), rel=1e-12)


def test_miller_poles_and_zero():
    # section III: gm2 = 100 uS, R1 = R2 = 1 MOhm, Cc = 1 pF, C1 = 0.1 pF, C2 = 2 pF
    gm2, r1, r2, cc, c1, c2 = 100e-6, 1e6, 1e6, 1e-12, 0.1e-12, 2e-12
    assert miller_p1(gm2, r1, r2, cc) == approx(-1 / (gm2 * r2 * cc * r1), rel=1e-12)
    assert miller_p1(gm2, r1, r2, cc) == approx(-1e4, rel=1e-12)
    assert miller_p2(gm2, c1, c2, cc) == approx(-(gm2 * cc) / (c2 * c1 + cc * c1 + cc * c2), rel=1e-12)
    assert miller_p2(gm2, c1, c2, cc) == approx(-1e-16 / 2.3e-24, rel=1e-12)
    # P2 ~ -gm2 Cc/(Cc C2) = gm2/C2 in magnitude, for Cc, C2 >> C1
    assert miller_p2_approx(gm2, c2) == approx(-(gm2 * cc) / (cc * c2), rel=1e-12)
    assert miller_p2(gm2, 1e-18, c2, cc) == approx(miller_p2_approx(gm2, c2), rel=1e-5)
    # z = gm2/Cc, right half plane
    assert miller_zero(gm2, cc) == approx(1e8, rel=1e-12)


def test_gbw_is_dc_gain_times_p1():
    # section III: DC gain x P1 ~ gm1 R1 gm2 R2/(gm2 R2 R1 Cc) = gm1/Cc
    gm1, gm2, r1, r2, cc = 100e-6, 300e-6, 1e6, 200e3, 1e-12
    a0 = gm1 * r1 * gm2 * r2
    assert gbw(gm1, cc) == approx(a0 * -miller_p1(gm2, r1, r2, cc), rel=1e-12)
    assert gbw(gm1, cc) == approx(1e8, rel=1e-12)


def test_miller_zero_with_rz():
    # textbook form beyond the lecture: z = 1/(Cc (1/gm2 - Rz)). Hand sizing (section 5):
    # gm5 = 330 uS, Cc = 1.37 pF, Rz = 9.4 kOhm: -18 MHz (two digits there)
    z = miller_zero_rz(330e-6, 1.37e-12, 9.4e3)
    assert z / (2 * math.pi) == approx(-18e6, rel=0.02)
    assert miller_zero_rz(330e-6, 1.37e-12, 0.0) == approx(miller_zero(330e-6, 1.37e-12), rel=1e-12)
    assert miller_zero_rz(330e-6, 1.37e-12, 2.9e3) > 0        # Rz < 1/gm5 = 3.03 kOhm: right half plane
    assert miller_zero_rz(330e-6, 1.37e-12, 3.1e3) < 0        # Rz > 1/gm5: left half plane
    assert miller_zero_rz(1e-3, 1e-12, 1e3) == math.inf       # Rz = 1/gm5: at infinity


def test_miller_p3_with_rz():
    # textbook form beyond the lecture: p3 = -(1/Rz)(1/C1 + 1/C2 + 1/Cc). Rz = 1 kOhm,
    # C1 = 0.1 pF, C2 = 5 pF, Cc = 1 pF: -(1e13 + 2e11 + 1e12)/1e3 = -1.12e10 rad/s
    assert miller_p3_rz(1e3, 0.1e-12, 5e-12, 1e-12) == approx(-1.12e10, rel=1e-12)
    with pytest.raises(ValueError, match="rz must be positive"):
        miller_p3_rz(0.0, 0.1e-12, 5e-12, 1e-12)


def test_random_offset_sigma():
    # section II: Vos = dVT(1-2) + dVT(3-4) gm3/gm1. sigma_Vt1 = 1 mV, sigma_Vt3 = 4 mV,
    # gm3/gm1 = 0.5: sqrt(2 (1 mV)^2 + 0.25 x 2 (4 mV)^2) = sqrt(2 + 8) mV = 3.1623 mV
    from bowgm.equations import random_offset_sigma
    assert random_offset_sigma(1e-3, 4e-3, 100e-6, 50e-6) == approx(math.sqrt(10) * 1e-3, rel=1e-12)


def test_slew_first_and_out():
    # section IV: dVo/dt = ISS/Cc; ISS = I7 = 10 uA, Cc = 2 pF: 5 V/us
    assert slew_first(10e-6, 2e-12) == approx(5e6, rel=1e-12)
    # output stage: I8/(CL + Cc); 40 uA into 2 pF + 2 pF: 10 V/us
    assert slew_out(40e-6, 2e-12, 2e-12) == approx(10e6, rel=1e-12)


@pytest.mark.parametrize("i7, i8, which", [
    (10e-6, 40e-6, "slew_first"),    # 5 V/us against 10 V/us
    (40e-6, 10e-6, "slew_out"),      # 20 V/us against 2.5 V/us
])
def test_slew_limit_picks_the_lesser(i7, i8, which):
    cc, cl = 2e-12, 2e-12
    first, out = slew_first(i7, cc), slew_out(i8, cl, cc)
    assert slew_limit(i7, i8, cc, cl) == min(first, out)
    assert slew_limiter(i7, i8, cc, cl) == which
    assert slew_limit(i7, i8, cc, cl) == (first if which == "slew_first" else out)


def test_thermal_noise():
    # section VIII: veqT^2 = 4kT (4/(3 gm1)) + (gm3/gm1)^2 [4kT (4/(3 gm3))]
    gm1, gm3, t = 100e-6, 50e-6, 300.15
    lecture = 4 * K_B * t * (4 / (3 * gm1)) + (gm3 / gm1) ** 2 * (4 * K_B * t * (4 / (3 * gm3)))
    assert thermal_noise(gm1, gm3, t) == approx(lecture, rel=1e-12)


def test_cmrr_first_stage():
    # section VI: CMRR = 2 gm1,2 gm3,4 (ro2 // ro4) ro5, the slide's ro5 the tail (bowgm's M7).
    # gm1 = gm3 = 100 uS, ro2 = ro4 = 10 MOhm, ro5 = 5 MOhm: 5e5, 114 dB
    lecture = 2 * 100e-6 * 100e-6 * par(10e6, 10e6) * 5e6
    assert cmrr_first_stage(100e-6, 100e-6, 1 / 10e6, 1 / 10e6, 1 / 5e6) == approx(lecture, rel=1e-12)
    assert lecture == approx(5e5, rel=1e-12)


# ---- CMIR range: valid and inverted ------------------------------------------------------

def test_cmir_valid_range():
    low, high = cmir(0.1, 0.48, 0.083, 1.8, 0.15, -0.47)
    assert low < high
    assert (low, high) == (cmir_low(0.1, 0.48, 0.083), cmir_high(1.8, 0.15, -0.47, 0.48))


def test_cmir_inverted_range_is_reported_not_swapped():
    # nfet_01v8 pair and pfet_01v8 loads at 1.62 V: low 0.2 + 0.63 + 0.2 = 1.03 V,
    # high 1.62 - 0.2 - 1.12 + 0.63 = 0.93 V
    assert cmir_low(0.2, 0.63, 0.2) == approx(1.03, rel=1e-12)
    assert cmir_high(1.62, 0.2, -1.12, 0.63) == approx(0.93, rel=1e-12)
    with pytest.raises(InvertedRange) as err:
        cmir(0.2, 0.63, 0.2, 1.62, 0.2, -1.12)
    text = str(err.value)
    assert "inverted" in text and "cmir_low = 1.03 V" in text and "cmir_high = 0.93 V" in text


def test_cmir_empty_range_is_reported():
    # low = 0.25 + 0.5 + 0.25 = 1.0 V, high = 1.5 - 0.25 - 0.75 + 0.5 = 1.0 V (exact in binary)
    low, high = cmir_low(0.25, 0.5, 0.25), cmir_high(1.5, 0.25, 0.75, 0.5)
    assert low == high == 1.0
    with pytest.raises(InvertedRange):
        cmir(0.25, 0.5, 0.25, 1.5, 0.25, 0.75)


# ---- argument errors ----------------------------------------------------------------------

@pytest.mark.parametrize("call, arg", [
    (lambda: gm_from_veff(0.0, 0.1), "i_d"),
    (lambda: gm_from_veff(-5e-6, 0.1), "i_d"),
    (lambda: gm_from_veff(5e-6, 0.0), "veff"),
    (lambda: gm_from_veff(5e-6, -0.1), "veff"),
    (lambda: slew_first(10e-6, 0.0), "cc"),
    (lambda: slew_first(-10e-6, 1e-12), "i7"),
    (lambda: slew_out(40e-6, -2e-12, 1e-12), "cl"),
    (lambda: miller_p2(100e-6, 0.0, 2e-12, 1e-12), "c1"),
    (lambda: cmir_low(0.1, 0.48, -0.083), "veff1"),
    (lambda: pair_gain_veff(0.02, 0.02, 0.1, 0.0), "i7"),
])
def test_negative_or_zero_is_an_error(call, arg):
    with pytest.raises(ValueError, match=rf"argument {arg} must be"):
        call()


def _positive_args():
    for name, f in FORMULAS.items():
        for arg in f.args:
            if arg not in SIGNED:
                yield name, arg


@pytest.mark.parametrize("name, arg", list(_positive_args()))
def test_every_formula_refuses_negative_and_zero(name, arg):
    """Every argument that is not a threshold voltage: negative is an error naming it, and
    zero too except Rz (Rz = 0 is the plain Miller capacitor)."""
    f = FORMULAS[name]
    point = dict(f.points[0])
    values = [-abs(point[arg]) or -1.0] + ([] if arg in NON_NEGATIVE else [0.0])
    for value in values:
        with pytest.raises(ValueError) as err:
            f.closed(**{**point, arg: value})
        assert name in str(err.value) and f"argument {arg} " in str(err.value)


@pytest.mark.parametrize("value", ["10 uA", True, math.nan, math.inf, None])
def test_garbled_argument_is_an_error(value):
    with pytest.raises(ValueError, match="argument i7 must be a finite number"):
        slew_first(value, 1e-12)


# ---- units case: the project's units against hand figures (bc -l, 20 digits) ---------------

def test_units_case_against_hand_figures():
    """Values in V, A, F, S at the hand sizing's tt point (designs/ota/hand-sizing.md)."""
    # UGF = gm_in/(2 pi Cc): 103e-6 S, 1.37e-12 F: 11.96566360 MHz (hand sizing: 12 MHz)
    assert gbw(103e-6, 1.37e-12) / (2 * math.pi) == approx(11.96566360e6, rel=1e-6)
    # slew I7/Cc: 10e-6 A, 1.37e-12 F: 7.299270073 V/us (hand sizing: 7.3)
    assert slew_first(10e-6, 1.37e-12) == approx(7.299270073e6, rel=1e-6)
    # slew I8/(CL + Cc): 40e-6 A, 2e-12 F + 1.37e-12 F: 11.86943620 V/us (hand sizing: 12)
    assert slew_out(40e-6, 2e-12, 1.37e-12) == approx(11.86943620e6, rel=1e-6)
    # zero with Rz: 330e-6 S, 1.37e-12 F, 9.4e3 Ohm: -18.23815040 MHz (hand sizing: -18)
    assert miller_zero_rz(330e-6, 1.37e-12, 9.4e3) / (2 * math.pi) == approx(-18.23815040e6, rel=1e-6)
    # P2: 331e-6 S, C1 0.1e-12 F, C2 2.1e-12 F, Cc 1.37e-12 F: -22.38585361 MHz; ~ -gm/C2: -25.08585055 MHz
    assert miller_p2(331e-6, 0.1e-12, 2.1e-12, 1.37e-12) / (2 * math.pi) == approx(-22.38585361e6, rel=1e-6)
    assert miller_p2_approx(331e-6, 2.1e-12) / (2 * math.pi) == approx(-25.08585055e6, rel=1e-6)
    # gain at the hand sizing's tt op point (section 6): 102/(0.84 + 0.37) x 331/(2.49 + 3.38)
    # = 4753.403635 (hand sizing: 4760, 73.6 dB)
    gain = pair_gain(102e-6, 0.84e-6, 0.37e-6) * -cs_mirror_gain(331e-6, 2.49e-6, 3.38e-6)
    assert gain == approx(4753.403635, rel=1e-6)
    # CMRR with gm3 = 60e-6 S, gds7 = 0.5e-6 S: 20231.40496
    assert cmrr_first_stage(102e-6, 60e-6, 0.84e-6, 0.37e-6, 0.5e-6) == approx(20231.40496, rel=1e-6)
    # thermal noise, 102e-6 S, 60e-6 S, 300.15 K: 3.441399009e-16 V^2/Hz, 18.55100808 nV/rtHz
    vn2 = thermal_noise(102e-6, 60e-6, 300.15)
    assert vn2 == approx(3.441399009e-16, rel=1e-6)
    assert math.sqrt(vn2) * 1e9 == approx(18.55100808, rel=1e-6)
