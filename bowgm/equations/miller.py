"""Two-stage Miller OTA, small signal: poles, zero, nulling resistor, unity-gain frequency.

The lecture's simplified AC model (Operational Amplifier, section III, quantitative
description): the first stage is gm1 vin into R1 // C1 at node 1 (bowgm's n1), the second
stage gm2 v1 into R2 // C2 at the output, Cc from node 1 to the output. Its gm1 is bowgm's
gm_in (M1, M2) and its gm2 the second stage's gm, bowgm's gm_out = gm5 (M5). R1 = 1/(gds2 +
gds4), R2 = 1/(gds5 + gds8); C1 the capacitance on n1, C2 the one on out, CL included.
Poles and zeros are returned as their place on the s plane in rad/s: a negative value is in
the left half plane.
"""
import functools

import sympy as sp

from .core import args, formula, symbols


@functools.lru_cache(maxsize=None)
def miller_network(with_rz=False):
    """vout/vin of the lecture's model, solved from the nodal equations; with_rz adds Rz in
    series with Cc (node x between Rz and Cc). Returns (H(s), s)."""
    gm_in, gm_out, r1, r2, c1, c2, cc, rz = symbols("gm_in gm_out r1 r2 c1 c2 cc rz")
    s = sp.Symbol("s")
    vin, v1, vo, vx = sp.symbols("vin v1 vo vx")
    if not with_rz:
        eqs = [gm_in * vin + v1 / r1 + s * c1 * v1 + s * cc * (v1 - vo),
               gm_out * v1 + vo / r2 + s * c2 * vo + s * cc * (vo - v1)]
        sol = sp.solve(eqs, [v1, vo], dict=True)[0]
    else:
        eqs = [gm_in * vin + v1 / r1 + s * c1 * v1 + (v1 - vx) / rz,
               (vx - v1) / rz + s * cc * (vx - vo),
               gm_out * v1 + vo / r2 + s * c2 * vo + s * cc * (vo - vx)]
        sol = sp.solve(eqs, [v1, vx, vo], dict=True)[0]
    return sp.factor(sp.together(sol[vo] / vin)), s


def _poles():
    """Both poles of the model, in the lecture's P1 << P2 limit (R1, R2 large).

    The exact roots of the denominator are taken with R1 -> R1/eps, R2 -> R2/eps: one root
    shrinks as eps^2 (P1, kept as its eps^2 coefficient), the other stays finite (P2).
    """
    h, s = miller_network()
    r1, r2 = symbols("r1 r2")
    eps = sp.Symbol("eps", positive=True)
    p1 = p2 = None
    for root in sp.solve(sp.fraction(h)[1], s):
        scaled = root.subs({r1: r1 / eps, r2: r2 / eps}, simultaneous=True)
        far = sp.limit(scaled, eps, 0)
        if far == 0:
            p1 = sp.simplify(sp.limit(scaled / eps ** 2, eps, 0))
        else:
            p2 = sp.simplify(far)
    return p1, p2


def derive_miller_p1():
    return _poles()[0]


@formula(derive_miller_p1, [
    {"gm_out": 331e-6, "r1": 826e3, "r2": 170e3, "cc": 1.37e-12},
    {"gm_out": 100e-6, "r1": 1e6, "r2": 1e6, "cc": 1e-12},
    {"gm_out": 1e-3, "r1": 50e3, "r2": 20e3, "cc": 5e-12},
])
def miller_p1(gm_out, r1, r2, cc):
    """Dominant pole of the Miller OTA, in rad/s (negative: left half plane).

    Formula: P1 = -1/(gm2 R1 R2 Cc)
    Seed: Operational Amplifier, section III (AC small-signal design: pole-splitting
        compensation, quantitative description: the poles).
    Names: the slides' gm2 (second stage) is bowgm's gm_out = gm5; R1 = 1/(gds2 + gds4) on
        n1, R2 = 1/(gds5 + gds8) on out.
    Derive: nodal equations of the slide's AC model solved for vout/vin; the smaller root of
        the denominator at leading order when R1, R2 grow (the slide's P1 << P2, then
        gm2 R1 R2 Cc dominating the s coefficient: the Miller multiplication).
    """
    args("miller_p1", gm_out=gm_out, r1=r1, r2=r2, cc=cc)
    return -1 / (gm_out * r1 * r2 * cc)


def derive_miller_p2():
    return _poles()[1]


MILLER_C_POINTS = [
    {"gm_out": 331e-6, "c1": 0.1e-12, "c2": 2.1e-12, "cc": 1.37e-12},
    {"gm_out": 100e-6, "c1": 0.05e-12, "c2": 5e-12, "cc": 2e-12},
    {"gm_out": 1e-3, "c1": 1e-12, "c2": 1e-12, "cc": 1e-12},
]


@formula(derive_miller_p2, MILLER_C_POINTS)
def miller_p2(gm_out, c1, c2, cc):
    """Non-dominant pole of the Miller OTA, in rad/s (negative: left half plane).

    Formula: P2 = -gm2 Cc/(C1 C2 + Cc C1 + Cc C2)
    Seed: Operational Amplifier, section III (pole-splitting compensation, quantitative
        description: the poles; effect of the capacitive load).
    Names: the slides' gm2 is bowgm's gm_out = gm5; C1 the capacitance on n1, C2 the one on
        out (CL, Cdb5, Cdb8).
    Derive: the same nodal solution; the larger root of the denominator at leading order
        when R1, R2 grow (the slide divides P1 P2 = 1/(R1 R2 (C1 C2 + Cc C1 + Cc C2)) by
        P1 = -1/(gm2 R1 R2 Cc)).
    """
    args("miller_p2", gm_out=gm_out, c1=c1, c2=c2, cc=cc)
    return -gm_out * cc / (c1 * c2 + cc * c1 + cc * c2)


def derive_miller_p2_approx():
    c1 = symbols("c1")
    return sp.limit(derive_miller_p2(), c1, 0)


@formula(derive_miller_p2_approx, [
    {"gm_out": 331e-6, "c2": 2.1e-12},
    {"gm_out": 100e-6, "c2": 5e-12},
    {"gm_out": 1e-3, "c2": 1e-12},
])
def miller_p2_approx(gm_out, c2):
    """Non-dominant pole with Cc, C2 >> C1, in rad/s (negative: left half plane).

    Formula: P2 ~ -gm2/C2
    Seed: Operational Amplifier, section III (effect of the capacitive load C2: P2 ~ gm2/C2
        for Cc, C2 >> C1; the slide writes the magnitude, its sign dropped).
    Names: the slides' gm2 is bowgm's gm_out = gm5; C2 the capacitance on out, CL included.
    Derive: miller_p2's derivation in the limit C1 -> 0.
    """
    args("miller_p2_approx", gm_out=gm_out, c2=c2)
    return -gm_out / c2


def derive_miller_zero():
    h, s = miller_network()
    roots = sp.solve(sp.fraction(h)[0], s)
    return roots[0]


@formula(derive_miller_zero, [
    {"gm_out": 331e-6, "cc": 1.37e-12},
    {"gm_out": 100e-6, "cc": 2e-12},
    {"gm_out": 1e-3, "cc": 1e-12},
])
def miller_zero(gm_out, cc):
    """Zero of the Miller OTA without a nulling resistor, in rad/s (positive: right half plane).

    Formula: z = +gm2/Cc
    Seed: Operational Amplifier, section III (the zero, z = gm2/Cc: at high frequency Cc is a
        short and M5 a diode 1/gm2).
    Names: the slides' gm2 is bowgm's gm_out = gm5; their "M5" on that slide is the second
        stage, bowgm's M5 too.
    Derive: the root of the numerator of the nodal solution, (1 - s Cc/gm2).
    """
    args("miller_zero", gm_out=gm_out, cc=cc)
    return gm_out / cc


def derive_miller_zero_rz():
    h, s = miller_network(with_rz=True)
    roots = sp.solve(sp.fraction(h)[0], s)
    return sp.simplify(roots[0])


@formula(derive_miller_zero_rz, [
    {"gm_out": 331e-6, "cc": 1.37e-12, "rz": 9.4e3},
    {"gm_out": 100e-6, "cc": 2e-12, "rz": 0.0},
    {"gm_out": 1e-3, "cc": 1e-12, "rz": 400.0},
])
def miller_zero_rz(gm_out, cc, rz):
    """Zero of the Miller OTA with a nulling resistor Rz in series with Cc, in rad/s
    (positive: right half plane; negative once Rz > 1/gm_out; infinite at Rz = 1/gm_out).

    Formula: z = 1/(Cc (1/gm2 - Rz))
    Seed: Operational Amplifier, section III names the zero and its cancellation (the zero
        near the unity-gain frequency for MOS; cancellation by a follower). The series
        resistor form is a textbook result beyond the lecture's text.
    Names: the slides' gm2 is bowgm's gm_out = gm5; Rz is bowgm's Rz between n1 and Cc's top
        plate (node nz, architecture 2.2). Rz = 0 gives miller_zero.
    Derive: the slide's AC model with Rz in series with Cc (one more node), solved for
        vout/vin; the root of the numerator.
    """
    args("miller_zero_rz", gm_out=gm_out, cc=cc, rz=rz)
    den = cc * (1 / gm_out - rz)
    if den == 0:
        return float("inf")
    return 1 / den


def derive_miller_p3_rz():
    """The third pole of the model with Rz: the sum of the three roots of the cubic
    denominator a3 s^3 + a2 s^2 + a1 s + 1 is -a2/a3; with R1, R2 -> oo the other two poles
    fall far below it (P1 ~ 1/R1 R2, P2 finite), so the sum is the third pole."""
    h, s = miller_network(with_rz=True)
    r1, r2 = symbols("r1 r2")
    a = sp.Poly(sp.expand(sp.fraction(h)[1]), s).all_coeffs()
    total = -a[1] / a[0]
    return sp.simplify(sp.limit(sp.limit(total, r1, sp.oo), r2, sp.oo))


@formula(derive_miller_p3_rz, [
    {"rz": 9.4e3, "c1": 0.4e-12, "c2": 2e-12, "cc": 1.37e-12},
    {"rz": 1e3, "c1": 1e-13, "c2": 5e-12, "cc": 1e-12},
    {"rz": 50e3, "c1": 1e-12, "c2": 1e-12, "cc": 3e-12},
])
def miller_p3_rz(rz, c1, c2, cc):
    """Third pole of the Miller OTA with a nulling resistor Rz in series with Cc, in rad/s
    (negative: left half plane); about -1/(Rz C1) when C1 is the smallest capacitance.

    Formula: p3 = -(1/Rz) (1/C1 + 1/C2 + 1/Cc)
    Seed: Operational Amplifier, section III gives the model (R1 // C1 at node 1, R2 // C2 at
        the output, Cc between them); Rz and its pole are a textbook result beyond the
        lecture's text, as in miller_zero_rz.
    Names: C1 the capacitance on bowgm's n1 (mostly M5's gate), C2 the output's with CL,
        Cc the Miller capacitor; Rz between n1 and Cc's top plate (node nz).
    Derive: the model with Rz solved for vout/vin; minus the ratio of the s^2 and s^3
        coefficients of the denominator (the sum of the roots) with R1, R2 -> oo.
    """
    args("miller_p3_rz", rz=rz, c1=c1, c2=c2, cc=cc)
    if rz <= 0:
        raise ValueError("miller_p3_rz: rz must be positive (no Rz, no third pole)")
    return -(1 / c1 + 1 / c2 + 1 / cc) / rz


def _denominator(power):
    """The coefficient of s^power in the denominator of the model with Rz, normalised so that
    the s^0 coefficient is 1 (vout/vin = A0 (1 + b1 s)/(1 + s1 s + s2 s^2 + s3 s^3))."""
    h, s = miller_network(with_rz=True)
    num, den = sp.fraction(sp.together(h))
    coeffs = sp.Poly(sp.expand(den), s).all_coeffs()[::-1]
    return sp.simplify(coeffs[power] / coeffs[0])


MILLER_RZ_POINTS = [
    {"gm_out": 331e-6, "r1": 826e3, "r2": 170e3, "c1": 0.34e-12, "c2": 2.4e-12, "cc": 1.37e-12, "rz": 7.8e3},
    {"gm_out": 100e-6, "r1": 1e6, "r2": 1e6, "c1": 0.05e-12, "c2": 5e-12, "cc": 2e-12, "rz": 0.0},
    {"gm_out": 1e-3, "r1": 50e3, "r2": 20e3, "c1": 1e-12, "c2": 1e-12, "cc": 1e-12, "rz": 400.0},
]


def derive_miller_rz_s1():
    return _denominator(1)


@formula(derive_miller_rz_s1, MILLER_RZ_POINTS)
def miller_rz_s1(gm_out, r1, r2, c1, c2, cc, rz):
    """The s coefficient of the Miller OTA's denominator with Rz in series with Cc, in s.

    Formula: s1 = C1 R1 + C2 R2 + Cc (gm2 R1 R2 + R1 + R2 + Rz)
    Seed: Operational Amplifier, section III (the quantitative description's transfer
        function, whose s coefficient is (C2 + Cc) R2 + (C1 + Cc) R1 + gm2 R1 R2 Cc); Rz adds
        Cc Rz (the series resistor is a textbook result beyond the lecture's text).
    Names: the slides' gm2 is bowgm's gm_out = gm5; R1, C1 on n1, R2, C2 on out, Rz between
        n1 and Cc's top plate. Rz = 0 gives the slide's coefficient.
    Derive: the model with Rz solved for vout/vin (miller_network); the s^1 coefficient of
        the denominator over its s^0 coefficient.
    """
    args("miller_rz_s1", gm_out=gm_out, r1=r1, r2=r2, c1=c1, c2=c2, cc=cc, rz=rz)
    return c1 * r1 + c2 * r2 + cc * (gm_out * r1 * r2 + r1 + r2 + rz)


def derive_miller_rz_s2():
    return _denominator(2)


@formula(derive_miller_rz_s2, MILLER_RZ_POINTS)
def miller_rz_s2(gm_out, r1, r2, c1, c2, cc, rz):
    """The s^2 coefficient of the Miller OTA's denominator with Rz in series with Cc, in s^2.

    Formula: s2 = R1 R2 (C1 C2 + Cc C1 + Cc C2) + Cc Rz (C1 R1 + C2 R2)
    Seed: Operational Amplifier, section III (the transfer function's s^2 coefficient,
        R1 R2 (C1 C2 + Cc C1 + Cc C2)); Rz adds Cc Rz (C1 R1 + C2 R2).
    Names: as miller_rz_s1.
    Derive: the s^2 coefficient of the same denominator over its s^0 coefficient.
    """
    args("miller_rz_s2", gm_out=gm_out, r1=r1, r2=r2, c1=c1, c2=c2, cc=cc, rz=rz)
    return r1 * r2 * (c1 * c2 + cc * c1 + cc * c2) + cc * rz * (c1 * r1 + c2 * r2)


def derive_miller_rz_s3():
    return _denominator(3)


@formula(derive_miller_rz_s3, MILLER_RZ_POINTS)
def miller_rz_s3(gm_out, r1, r2, c1, c2, cc, rz):
    """The s^3 coefficient of the Miller OTA's denominator with Rz in series with Cc, in s^3
    (zero without Rz: the lecture's model is then of second order).

    Formula: s3 = C1 C2 Cc R1 R2 Rz
    Seed: Operational Amplifier, section III gives the second-order model; Rz's third pole
        is a textbook result beyond the lecture's text, as in miller_p3_rz.
    Names: as miller_rz_s1.
    Derive: the s^3 coefficient of the same denominator over its s^0 coefficient.
    """
    args("miller_rz_s3", gm_out=gm_out, r1=r1, r2=r2, c1=c1, c2=c2, cc=cc, rz=rz)
    return c1 * c2 * cc * r1 * r2 * rz


def derive_gbw():
    h, s = miller_network()
    a0 = sp.simplify(h.subs(s, 0))
    # the slide's "DC gain x P1": the single-pole roll-off crosses unity at A0 |P1|
    return sp.simplify(a0 * -derive_miller_p1())


@formula(derive_gbw, [
    {"gm_in": 102e-6, "cc": 1.37e-12},
    {"gm_in": 100e-6, "cc": 2e-12},
    {"gm_in": 1e-3, "cc": 1e-12},
])
def gbw(gm_in, cc):
    """Gain-bandwidth product, the unity-gain frequency of the dominant-pole roll-off, in rad/s
    (divide by 2 pi for Hz).

    Formula: GBW = gm1/Cc
    Seed: Operational Amplifier, section III (zero cancellation: DC gain x P1 ~ gm1/Cc;
        effect of the load: the unity gain is gm1/Cc) and section V (unity-gain frequency
        gm1/Cc).
    Names: the slides' gm1 is bowgm's gm_in = gm1 = gm2.
    Derive: A0 = vout/vin at s = 0 from the nodal solution, times |P1| from miller_p1's
        derivation (R1, R2 and gm2 cancel).
    """
    args("gbw", gm_in=gm_in, cc=cc)
    return gm_in / cc
