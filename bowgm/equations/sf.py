"""Source follower (common drain): gain and output resistance."""
import sympy as sp

from .core import args, formula, symbols


def derive_sf_gain():
    """Output node: gm1 vgs1 = (gds1 + gds2) vout with vgs1 = vin - vout, solved for vout/vin."""
    gm1, gds1, gds2 = symbols("gm1 gds1 gds2")
    vin, vout = sp.symbols("vin vout")
    kcl = sp.Eq(gm1 * (vin - vout), (gds1 + gds2) * vout)
    return sp.simplify(sp.solve(kcl, vout)[0] / vin)


@formula(derive_sf_gain, [
    {"gm1": 100e-6, "gds1": 1e-6, "gds2": 1e-6},
    {"gm1": 331e-6, "gds1": 2.49e-6, "gds2": 3.38e-6},
    {"gm1": 1e-3, "gds1": 50e-6, "gds2": 20e-6},
])
def sf_gain(gm1, gds1, gds2):
    """Small-signal gain vout/vin of a source follower, in V/V (just under 1).

    Formula: Av = gm1/(gm1 + gds1 + gds2)
    Seed: One- and Two-Transistor Amplifiers, source follower (common drain).
    Names: the lecture's M1 (follower) and M2 (current-source load). No body effect: the
        lecture's model has none (with the bulk not on the source, gmb adds to gds1 + gds2).
        bowgm's OTA has no follower; the function serves later blocks and the lecture's tests.
    Derive: KCL at the output, vout = (rds1 // rds2) gm1 vgs1 with vgs1 = vin - vout.
    """
    args("sf_gain", gm1=gm1, gds1=gds1, gds2=gds2)
    return gm1 / (gm1 + gds1 + gds2)


def derive_sf_rout():
    """vin = 0, a test voltage vx on the output: ix = (gm1 + gds1 + gds2) vx; rout = vx/ix."""
    gm1, gds1, gds2 = symbols("gm1 gds1 gds2")
    vx, ix = sp.symbols("vx ix")
    # current the test source pushes in leaves through M1 (gm1 vgs1 with vgs1 = -vx, and gds1) and the load
    kcl = sp.Eq(ix, -gm1 * (0 - vx) + gds1 * vx + gds2 * vx)
    return sp.simplify(vx / sp.solve(kcl, ix)[0])


@formula(derive_sf_rout, [
    {"gm1": 100e-6, "gds1": 1e-6, "gds2": 1e-6},
    {"gm1": 331e-6, "gds1": 2.49e-6, "gds2": 3.38e-6},
    {"gm1": 1e-3, "gds1": 50e-6, "gds2": 20e-6},
])
def sf_rout(gm1, gds1, gds2):
    """Small-signal output resistance of a source follower, in Ohm.

    Formula: rout = 1/(gm1 + gds1 + gds2) ~ 1/gm1
    Seed: One- and Two-Transistor Amplifiers, source follower (common drain).
    Names: as sf_gain: the lecture's M1 (follower) and M2 (load).
    Derive: a test voltage on the output with vin = 0, KCL at the output; exact for the
        model. The slide's ~ 1/gm1 takes gm1 >> gds1 + gds2; this function keeps them.
    """
    args("sf_rout", gm1=gm1, gds1=gds1, gds2=gds2)
    return 1 / (gm1 + gds1 + gds2)
