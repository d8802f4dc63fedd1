"""Common-source stage with a current-mirror load (bowgm's second stage, M5 with M8)."""
import sympy as sp

from .core import args, formula, symbols


def derive_cs_mirror_gain():
    """KCL at the drain: gm1 vin + (gds1 + gds2) vout = 0, solved for vout/vin."""
    gm1, gds1, gds2 = symbols("gm1 gds1 gds2")
    vin, vout = sp.symbols("vin vout")
    # currents leaving the drain node: M1's small-signal current and the load's gds2 vout
    kcl = sp.Eq(gm1 * vin + gds1 * vout + gds2 * vout, 0)
    return sp.solve(kcl, vout)[0] / vin


@formula(derive_cs_mirror_gain, [
    {"gm1": 331e-6, "gds1": 2.49e-6, "gds2": 3.38e-6},
    {"gm1": 100e-6, "gds1": 1e-6, "gds2": 1e-6},
    {"gm1": 1e-3, "gds1": 50e-6, "gds2": 20e-6},
])
def cs_mirror_gain(gm1, gds1, gds2):
    """Small-signal gain vout/vin of a common-source stage loaded by a current mirror, in V/V
    (negative: the stage inverts).

    Formula: Av = -gm1/(gds1 + gds2) = -gm1 (rds1 // rds2)
    Seed: One- and Two-Transistor Amplifiers, common source amplifier limitations (current
        mirror biasing).
    Names: the lecture's M1 (driver) and M2 (mirror load). In bowgm's second stage M1 is M5
        and M2 is M8: gain = -gm_out/(gds5 + gds8), gm_out = gm5.
    Derive: KCL at the output node with M1 as gm1 vgs1 and gds1, the load as gds2; exact for
        that model (rin infinite, rout = rds1 // rds2).
    """
    args("cs_mirror_gain", gm1=gm1, gds1=gds1, gds2=gds2)
    return -gm1 / (gds1 + gds2)
