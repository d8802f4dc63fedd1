"""Common-mode rejection of the first stage (the op amp's CMRR)."""
import sympy as sp

from .core import args, formula, leading_order, symbols
from .pair import differential_gain, pair_network


def derive_cmrr_first_stage():
    gds1, gds2, gds3, gds4, gds7 = symbols("gds1 gds2 gds3 gds4 gds7")
    vo, v1, v2 = pair_network()
    vc = sp.Symbol("vc")
    # the symmetric stage of the slide: M1 as M2, M3 as M4 ("the common-mode signal on the
    # drains of M3 and M4 will be identical")
    sym = {gds1: gds2, gds3: gds4}
    adm = differential_gain().subs(sym, simultaneous=True)
    acm = sp.simplify(vo.subs({v1: vc, v2: vc}) / vc).subs(sym, simultaneous=True)
    # adm ~ 1/gds and acm ~ gds: the ratio's leading order is of order 1/gds^2
    return leading_order(sp.simplify(adm / acm), [gds2, gds4, gds7], 2)


@formula(derive_cmrr_first_stage, [
    {"gm_in": 102e-6, "gm3": 60e-6, "gds2": 0.84e-6, "gds4": 0.37e-6, "gds7": 0.5e-6},
    {"gm_in": 100e-6, "gm3": 100e-6, "gds2": 0.1e-6, "gds4": 0.1e-6, "gds7": 0.2e-6},
    {"gm_in": 1e-3, "gm3": 0.5e-3, "gds2": 20e-6, "gds4": 10e-6, "gds7": 40e-6},
])
def cmrr_first_stage(gm_in, gm3, gds2, gds4, gds7):
    """Common-mode rejection ratio of the mirror-loaded first stage, |Adm/Acm| in V/V
    (20 log10 of it in dB).

    Formula: CMRR = 2 gm1,2 gm3,4 (ro2 // ro4) ro5 = 2 gm_in gm3/((gds2 + gds4) gds7)
    Seed: Operational Amplifier, section VI (CMRR; CMRR of the op amp = CMRR of the input
        stage).
    Names: the CMRR slide's tail is "M5": bowgm's tail M7, ro5 = 1/gds7. Its gm1,2 is gm_in,
        gm3,4 is gm3 (M3, M4), ro2, ro4 of bowgm's M2 and M4.
    Derive: the pair's nodal equations with the tail conductance gds7, symmetric (gds1 =
        gds2, gds3 = gds4): Adm and Acm solved exactly, the ratio at leading order in gds
        (gm >> gds); Acm comes out -gds7/(2 gm3), the slide's -(1/gm3,4)/(2 ro5).
    """
    args("cmrr_first_stage", gm_in=gm_in, gm3=gm3, gds2=gds2, gds4=gds4, gds7=gds7)
    return 2 * gm_in * gm3 / ((gds2 + gds4) * gds7)
