"""Common-gate stage: gain and input resistance."""
import sympy as sp

from .core import args, formula, symbols


def _cg_network():
    """The lecture's KCL at the output, vgs1 = -vin: gds2 vout + gds1 (vout - vin) - gm1 vin = 0.

    Returns (vout/vin, iin/vin): the input current is the current through M1, which all
    flows through the load, iin = gds2 vout.
    """
    gm1, gds1, gds2 = symbols("gm1 gds1 gds2")
    vin, vout = sp.symbols("vin vout")
    kcl = sp.Eq(gds2 * vout + gds1 * (vout - vin) - gm1 * vin, 0)
    vout_sol = sp.solve(kcl, vout)[0]
    return sp.simplify(vout_sol / vin), sp.simplify(gds2 * vout_sol / vin)


def derive_cg_gain():
    return _cg_network()[0]


@formula(derive_cg_gain, [
    {"gm1": 100e-6, "gds1": 1e-6, "gds2": 1e-6},
    {"gm1": 331e-6, "gds1": 2.49e-6, "gds2": 3.38e-6},
    {"gm1": 1e-3, "gds1": 50e-6, "gds2": 20e-6},
])
def cg_gain(gm1, gds1, gds2):
    """Small-signal gain vout/vin of a common-gate stage (input at the source), in V/V.

    Formula: Av = (gm1 + gds1)/(gds1 + gds2)
    Seed: One- and Two-Transistor Amplifiers, common gate amplifier.
    Names: the lecture's M1 (common-gate device) and M2 (current-source load); bowgm's OTA
        has no common-gate stage, the function serves later blocks and the lecture's tests.
    Derive: KCL at the output as the slide writes it, vgs1 = -vin, solved for vout/vin; the
        slide then crosses out gds1 in the numerator (gm1 >> gds1); this function keeps it.
    """
    args("cg_gain", gm1=gm1, gds1=gds1, gds2=gds2)
    return (gm1 + gds1) / (gds1 + gds2)


def derive_cg_rin_full():
    return sp.simplify(1 / _cg_network()[1])


@formula(derive_cg_rin_full, [
    {"gm1": 100e-6, "gds1": 1e-6, "gds2": 1e-6},
    {"gm1": 331e-6, "gds1": 2.49e-6, "gds2": 3.38e-6},
    {"gm1": 1e-3, "gds1": 50e-6, "gds2": 20e-6},
])
def cg_rin_full(gm1, gds1, gds2):
    """Input resistance at the source of a common-gate stage, in Ohm, before the lecture's
    approximation.

    Formula: rin = rds2/Av = (gds1 + gds2)/(gds2 (gm1 + gds1))
    Seed: One- and Two-Transistor Amplifiers, common gate amplifier (rin = rds2/Av).
    Names: as cg_gain: the lecture's M1 (common-gate device) and M2 (load).
    Derive: the input current is M1's current, which all flows through the load:
        iin = gds2 vout; rin = vin/iin with vout from the KCL at the output.
    """
    args("cg_rin_full", gm1=gm1, gds1=gds1, gds2=gds2)
    return (gds1 + gds2) / (gds2 * (gm1 + gds1))


def derive_cg_rin():
    gds1, gds2 = symbols("gds1 gds2")
    full = derive_cg_rin_full().subs(gds2, gds1)
    # the lecture's approximation: rds1 = rds2, then gm1 >> gds1 (gds1 to zero)
    return sp.limit(full, gds1, 0)


@formula(derive_cg_rin, [
    {"gm1": 100e-6},
    {"gm1": 331e-6},
    {"gm1": 1e-3},
])
def cg_rin(gm1):
    """Input resistance at the source of a common-gate stage, the lecture's approximation, in Ohm.

    Formula: rin ~ 2/gm1
    Seed: One- and Two-Transistor Amplifiers, common gate amplifier (rin = rds2/Av ~ 2/gm1).
    Names: as cg_gain: the lecture's M1 (common-gate device) and M2 (load).
    Derive: cg_rin_full with the lecture's two approximations: equal output conductances of
        M1 and its load (gds1 = gds2, so rds2/Av = (1 + gds1/gds2)/(gm1 + gds1)) and gm1 >>
        gds1 (the limit gds1 -> 0).
    """
    args("cg_rin", gm1=gm1)
    return 2 / gm1
