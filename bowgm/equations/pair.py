"""Differential input stage with a current-mirror load: gain and common-mode input range.

bowgm's first stage (architecture 2.2): M1 gate = inn on the diode side (M3), M2 gate = inp
on the n1 side (M4), M7 the tail. The lecture draws the same stage with M1, M2 the pair,
M3, M4 the mirror load; its tail is a current source whose minimum drain voltage it calls
VA,min (bowgm's M7: VA,min = Veff7).
"""
import functools

import sympy as sp

from . import device
from .core import args, formula, leading_order, symbols


@functools.lru_cache(maxsize=None)
def pair_network():
    """Small-signal nodal equations of the mirror-loaded pair with a finite tail conductance.

    Nodes: s (sources of M1, M2 and drain of M7), d (M1's drain, the diode M3 and the gate of
    M4), o (n1: M2's and M4's drains). Gates: v1 on M1 (inn), v2 on M2 (inp). The supply and
    the load sources are small-signal ground; no body effect. Returns (vo, v1, v2).
    """
    gm_in, gm3, gds1, gds2, gds3, gds4, gds7 = symbols("gm_in gm3 gds1 gds2 gds3 gds4 gds7")
    v1, v2, vs, vd, vo = sp.symbols("v1 v2 vs vd vo")
    i1 = gm_in * (v1 - vs) + gds1 * (vd - vs)      # M1, drain to source
    i2 = gm_in * (v2 - vs) + gds2 * (vo - vs)      # M2, drain to source
    i3 = gm3 * (0 - vd) + gds3 * (0 - vd)          # M3 (diode), source to drain
    i4 = gm3 * (0 - vd) + gds4 * (0 - vo)          # M4, source to drain
    sol = sp.solve([sp.Eq(i3, i1), sp.Eq(i4, i2), sp.Eq(i1 + i2, gds7 * vs)], [vs, vd, vo], dict=True)[0]
    return sp.simplify(sol[vo]), v1, v2


def differential_gain():
    """v(n1)/(v(inp) - v(inn)) of pair_network(), exact."""
    vo, v1, v2 = pair_network()
    vi = sp.Symbol("vi")
    return sp.simplify(vo.subs({v1: -vi / 2, v2: vi / 2}) / vi)


def derive_pair_gain():
    gds1, gds2, gds3, gds4, gds7 = symbols("gds1 gds2 gds3 gds4 gds7")
    # n1 falls when inp rises (M2 on the n1 side; M5 inverts again, design review DR-1):
    # the lecture's gain is the magnitude, at leading order in gds (gm >> gds).
    return leading_order(-differential_gain(), [gds1, gds2, gds3, gds4, gds7], 1)


PAIR_POINTS = [
    {"gm_in": 102e-6, "gds2": 0.84e-6, "gds4": 0.37e-6},
    {"gm_in": 100e-6, "gds2": 0.1e-6, "gds4": 0.1e-6},
    {"gm_in": 1e-3, "gds2": 20e-6, "gds4": 10e-6},
]


@formula(derive_pair_gain, PAIR_POINTS)
def pair_gain(gm_in, gds2, gds4):
    """Differential gain |v(n1)/(v(inp) - v(inn))| of the mirror-loaded pair, in V/V.

    Formula: Av = gm1/(gds2 + gds4) = gm1 (rds2 // rds4)
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (and: small-signal output voltage, output resistance).
    Names: the lecture's gm1,2 is gm_in = gm1 = gm2; M2 and M4 are bowgm's M2 and M4 (the n1
        side). n1 falls when inp rises (M5 inverts again, DR-1): this is the magnitude.
    Derive: nodal equations of the whole stage (M1 to M4 with gds1 to gds4, tail conductance
        gds7), differential input, solved exactly, then the leading order in gds (gm >> gds,
        the slide's vgs4 ~ gm vin/(2 gm3)).
    """
    args("pair_gain", gm_in=gm_in, gds2=gds2, gds4=gds4)
    return gm_in / (gds2 + gds4)


def derive_pair_gain_veff():
    lambda_n, lambda_p, veff1, i7 = symbols("lambda_n lambda_p veff1 i7")
    gm_in, gds2, gds4 = symbols("gm_in gds2 gds4")
    id1 = i7 / 2
    # gm through the device law of gm_from_veff, gds through gds_from_lambda (DR-4)
    gm = device.derive_gm_from_veff().subs({symbols("i_d"): id1, symbols("veff"): veff1}, simultaneous=True)
    gds = device.derive_gds_from_lambda()
    lam, i_d = symbols("lam i_d")
    return sp.simplify(derive_pair_gain().subs({
        gm_in: gm,
        gds2: gds.subs({lam: lambda_n, i_d: id1}, simultaneous=True),
        gds4: gds.subs({lam: lambda_p, i_d: id1}, simultaneous=True),
    }, simultaneous=True))


@formula(derive_pair_gain_veff, [
    {"lambda_n": 0.02, "lambda_p": 0.02, "veff1": 0.1, "i7": 10e-6},
    {"lambda_n": 0.052, "lambda_p": 0.032, "veff1": 0.083, "i7": 10e-6},
    {"lambda_n": 0.1, "lambda_p": 0.05, "veff1": 0.3, "i7": 200e-6},
])
def pair_gain_veff(lambda_n, lambda_p, veff1, i7):
    """Differential gain of the mirror-loaded pair from lambda and Veff, in V/V.

    Formula: Av = 2/((lambda_n + lambda_p) Veff1), independent of i7
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (Av = 2/((lambda_n + lambda_p) Veff1,2)).
    Names: the lecture's Ibias is bowgm's tail current i7 (M7), Id1,2 = i7/2; lambda_n for M2,
        lambda_p for M4; veff1 the pair's Veff = 2/(gm/ID) (DR-5). i7 cancels; it is taken so
        that gm goes through gm_from_veff and gds through gds_from_lambda (DR-4).
    Derive: pair_gain's derivation with gm_in from derive_gm_from_veff(i7/2, veff1) and gds2,
        gds4 from derive_gds_from_lambda().
    """
    args("pair_gain_veff", lambda_n=lambda_n, lambda_p=lambda_p, veff1=veff1, i7=i7)
    id1 = i7 / 2
    return pair_gain(device.gm_from_veff(id1, veff1),
                     device.gds_from_lambda(lambda_n, id1), device.gds_from_lambda(lambda_p, id1))


def derive_cmir_low():
    """M7 saturated: VA = Vmc - (Vtn + Veff1) reaches VA,min = Veff7; solved for Vmc."""
    veff7, vtn, veff1 = symbols("veff7 vtn veff1")
    vmc = sp.Symbol("vmc", real=True)
    va = vmc - (vtn + veff1)
    return sp.solve(sp.Eq(va, veff7), vmc)[0]


CMIR_LOW_POINTS = [
    {"veff7": 0.1, "vtn": 0.48, "veff1": 0.083},
    {"veff7": 0.2, "vtn": 0.59, "veff1": 0.2},
    {"veff7": 0.05, "vtn": -0.05, "veff1": 0.12},
]


@formula(derive_cmir_low, CMIR_LOW_POINTS)
def cmir_low(veff7, vtn, veff1):
    """Lower bound of the input common-mode range, in V.

    Formula: Vmc > VA,min + Vtn + Veff1
    Seed: One- and Two-Transistor Amplifiers, differential input stage: common-mode input
        range (CMIR).
    Names: the lecture's VA,min (the tail current source's minimum drain voltage) is Veff7 of
        bowgm's tail M7; Vtn and Veff1 are the pair's (M1, M2), Vtn at the pair's VSB = VA
        (body effect). Vtn + Veff1 is the lecture's VGS1; where the table gives VGS1 at the
        pair's gm/ID (DR-5), pass vtn = VGS1 - veff1.
    Derive: M7 in saturation, VA = Vmc - (Vtn + Veff1) >= VA,min, solved at the boundary.
    """
    args("cmir_low", veff7=veff7, vtn=vtn, veff1=veff1)
    return veff7 + vtn + veff1


def derive_cmir_high():
    """M3 saturated sets VB = VDD - |Veff3| - |Vtp|; M2 saturated: VB - VA = Veff1 with VA = Vmc - Vtn - Veff1."""
    vdd, veff3, vtp, vtn = symbols("vdd veff3 vtp vtn")
    vmc, veff1 = sp.Symbol("vmc", real=True), symbols("veff1")
    vb = vdd - veff3 - sp.Abs(vtp)
    va = vmc - (vtn + veff1)
    return sp.solve(sp.Eq(vb - va, veff1), vmc)[0]


CMIR_HIGH_POINTS = [
    {"vdd": 1.8, "veff3": 0.15, "vtp": 0.47, "vtn": 0.48},
    {"vdd": 1.62, "veff3": 0.2, "vtp": -0.38, "vtn": 0.42},
    {"vdd": 1.98, "veff3": 0.1, "vtp": 1.12, "vtn": 0.63},
]


@formula(derive_cmir_high, CMIR_HIGH_POINTS)
def cmir_high(vdd, veff3, vtp, vtn):
    """Upper bound of the input common-mode range, in V.

    Formula: Vmc < VDD - |Veff3| - |Vtp| + Vtn
    Seed: One- and Two-Transistor Amplifiers, differential input stage: common-mode input
        range (CMIR).
    Names: the lecture's Veff3,4 and Vtp are those of bowgm's mirror load M3, M4 (|Veff3| +
        |Vtp| is VSG3, which the table gives at M3's gm/ID); Vtn the pair's (M1, M2) at its
        VSB. vtp may be given with either sign: its magnitude is used.
    Derive: M3's drain VB = VDD - |Veff3| - |Vtp| and M2 (M1) saturated, VB - VA >= Veff1
        with VA = Vmc - Vtn - Veff1, solved at the boundary (Veff1 cancels).
    """
    args("cmir_high", vdd=vdd, veff3=veff3, vtp=vtp, vtn=vtn)
    return vdd - veff3 - abs(vtp) + vtn


class InvertedRange(ValueError):
    """The lower CMIR bound is not below the upper one: reported, never swapped."""


def cmir(veff7, vtn, veff1, vdd, veff3, vtp):
    """Both CMIR bounds (low, high) in V; an inverted or empty range raises InvertedRange,
    which names both bounds (never silently swapped)."""
    low = cmir_low(veff7, vtn, veff1)
    high = cmir_high(vdd, veff3, vtp, vtn)
    if not low < high:
        raise InvertedRange(f"cmir: inverted range, cmir_low = {low:.4g} V is not below "
                            f"cmir_high = {high:.4g} V")
    return low, high


def mirror_network():
    """The pair's output current into a shorted n1, per differential input, with the
    capacitance C_d1 on the mirror's diode node d1 (M3's gate and drain, M4's gate, M1's
    drain): M1 drives gm1 vid/2 into d1, M3 and C_d1 load it, M4 mirrors gm3 v(d1), M2 adds
    gm1 vid/2. Returns (i_out/(gm1 vid), s)."""
    gm3, c_d1 = symbols("gm3 c_d1")
    s, vd = sp.symbols("s vd")
    vd_sol = sp.solve(sp.Eq((gm3 + s * c_d1) * vd, -sp.Rational(1, 2)), vd)[0]   # per unit gm1 vid
    i_out = sp.Rational(1, 2) - gm3 * vd_sol
    return sp.simplify(i_out), s


def derive_mirror_pole():
    h, s = mirror_network()
    return sp.solve(sp.fraction(sp.together(h))[1], s)[0]


MIRROR_POINTS = [
    {"gm3": 31e-6, "c_d1": 120e-15},
    {"gm3": 100e-6, "c_d1": 50e-15},
    {"gm3": 1e-3, "c_d1": 1e-12},
]


@formula(derive_mirror_pole, MIRROR_POINTS)
def mirror_pole(gm3, c_d1):
    """The mirror load's pole, in rad/s (negative: left half plane): the diode node d1's
    conductance gm3 against its capacitance.

    Formula: pm = -gm3/C_d1
    Seed: One- and Two-Transistor Amplifiers, differential input stage (the mirror load: M3
        diode-connected, M4 mirrors its current); the pole and its zero are a textbook
        result beyond the lecture's text, which gives the stage's low-frequency gain.
    Names: gm3 = gm4 (M3, M4, the mirror load); C_d1 the capacitance on d1: M3's gate to
        source and its drain junction, M4's gate, M1's drain, the wiring.
    Derive: the current into a shorted n1 per gm1 vid, (1/2)(1 + gm3/(gm3 + s C_d1)), solved
        from d1's nodal equation; the root of its denominator.
    """
    args("mirror_pole", gm3=gm3, c_d1=c_d1)
    return -gm3 / c_d1


def derive_mirror_zero():
    h, s = mirror_network()
    return sp.solve(sp.fraction(sp.together(h))[0], s)[0]


@formula(derive_mirror_zero, MIRROR_POINTS)
def mirror_zero(gm3, c_d1):
    """The zero that comes with the mirror load's pole, in rad/s (negative: left half plane),
    an octave above it: the half of the signal through M2 skips the mirror.

    Formula: zm = -2 gm3/C_d1
    Seed: as mirror_pole (a textbook result beyond the lecture's text).
    Names: as mirror_pole.
    Derive: the root of the numerator of the same current, 2 gm3 + s C_d1.
    """
    args("mirror_zero", gm3=gm3, c_d1=c_d1)
    return -2 * gm3 / c_d1


def derive_pair_zero():
    """The drain current of a pair device with its gate driven, gm v from the channel's
    transport less s cdg v from the charge its drain takes as the gate moves; its root."""
    gm_in, cdg1 = symbols("gm_in cdg1")
    s = sp.Symbol("s")
    return sp.solve(sp.Eq(gm_in - s * cdg1, 0), s)[0]


@formula(derive_pair_zero, [
    {"gm_in": 78e-6, "cdg1": 0.32e-12},
    {"gm_in": 100e-6, "cdg1": 20e-15},
    {"gm_in": 1e-3, "cdg1": 1e-12},
])
def pair_zero(gm_in, cdg1):
    """The input pair's right-half-plane zero, in rad/s (positive): the drain current of a
    pair device is gm1 v less s cdg1 v, the charge its drain takes per volt on its gate; a
    long, wide device in weak inversion, near its transit frequency, brings it down to the
    unity-gain frequency.

    Formula: zp = +gm1/cdg1
    Seed: Operational Amplifier, section III names the zero that a capacitive path puts in
        the right half plane (z = gm2/Cc through Cc); this one is the same kind of path
        through the pair's own charge, a textbook result beyond the lecture's text.
    Names: gm1 = gm_in (M1, M2); cdg1 the tables' cdg_f for M1 at its width: [cgdo] - [cdg]
        of ngspice's BSIM4 readouts.
    Derive: the root of gm1 - s cdg1.
    """
    args("pair_zero", gm_in=gm_in, cdg1=cdg1)
    return gm_in / cdg1
