"""Device relations: gm from Veff, Veff from gm/ID, gds from lambda, square-law Veff.

Veff is defined everywhere in bowgm as 2 ID/gm, i.e. 2/(gm/ID) read from the device table
(architecture 5.2, design review DR-5), so that the square-law forms of the lectures stay
true in moderate and weak inversion. Every gm the equations predict goes through the one
function gm_from_veff (design review DR-4): other formulas that need a gm from a current
call it, and their derive() takes gm from derive_gm_from_veff(), so that an edit of this
one closed form alone stops check().
"""
import math

import sympy as sp

from .core import args, formula, symbols


def derive_gm_from_veff():
    """Square law ID = (k/2) (VGS - Vt)^2; gm = dID/dVGS; k eliminated through ID."""
    i_d, veff = symbols("i_d veff")
    k, vgs, vt = symbols("k vgs vt")
    law = k / 2 * (vgs - vt) ** 2
    gm = sp.diff(law, vgs).subs(vgs, vt + veff)
    k_from_id = sp.solve(sp.Eq(i_d, law.subs(vgs, vt + veff)), k)[0]
    return sp.simplify(gm.subs(k, k_from_id))


@formula(derive_gm_from_veff, [
    {"i_d": 5e-6, "veff": 0.083},
    {"i_d": 42e-6, "veff": 0.25},
    {"i_d": 1e-3, "veff": 0.6},
])
def gm_from_veff(i_d, veff):
    """Transconductance of a device carrying i_d at effective voltage veff, in S.

    Formula: gm = 2 ID/Veff
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (gm1,2 = 2 (Ibias/2)/Veff1,2).
    Names: the lecture's ID = Ibias/2 of the pair; in bowgm any device (M1 to M8), ID its
        drain current. The one function through which every predicted gm goes (DR-4).
    Derive: the square law ID = (k/2)(VGS - Vt)^2 differentiated in VGS, with k eliminated
        through ID; exact in strong inversion, and the definition of Veff elsewhere.
    """
    args("gm_from_veff", i_d=i_d, veff=veff)
    return 2 * i_d / veff


def derive_veff_from_gm_id():
    """Square law: gm/ID = (dID/dVGS)/ID, solved for VGS - Vt."""
    gm_id = symbols("gm_id")
    k, vgs, vt, veff = symbols("k vgs vt veff_sq")
    law = k / 2 * (vgs - vt) ** 2
    ratio = sp.simplify(sp.diff(law, vgs) / law).subs(vgs, vt + veff)
    return sp.solve(sp.Eq(gm_id, ratio), veff)[0]


@formula(derive_veff_from_gm_id, [
    {"gm_id": 24.0},
    {"gm_id": 10.0},
    {"gm_id": 5.0},
])
def veff_from_gm_id(gm_id):
    """Effective voltage from a table value of gm/ID, in V (design review DR-5).

    Formula: Veff = 2/(gm/ID)
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (gm = 2 ID/Veff, read backwards).
    Names: gm_id is gm/ID of any device read from bowgm's device table at its operating
        point; an lvt pair at 5 uA with gm/ID = 24 /V has Veff = 83 mV although VGS - Vt < 0
        there (architecture 5.2).
    Derive: the square law's gm/ID = 2/(VGS - Vt) solved for VGS - Vt; in weak and moderate
        inversion it is the definition of Veff, which keeps gm_from_veff exact.
    """
    args("veff_from_gm_id", gm_id=gm_id)
    return 2 / gm_id


def derive_gds_from_lambda():
    """Channel-length modulation ID = (k/2) Veff^2 (1 + lambda VDS): gds = dID/dVDS, in ID, first order in lambda."""
    lam, i_d = symbols("lam i_d")
    k, veff, vds = symbols("k veff vds")
    law = k / 2 * veff ** 2 * (1 + lam * vds)
    gds = sp.diff(law, vds)
    # gds/ID = lambda/(1 + lambda VDS): the lecture's gds = lambda ID keeps the first order.
    per_id = sp.simplify(gds / law)
    return sp.series(per_id, lam, 0, 2).removeO() * i_d


@formula(derive_gds_from_lambda, [
    {"lam": 0.052, "i_d": 5e-6},
    {"lam": 0.032, "i_d": 42e-6},
    {"lam": 0.1, "i_d": 1e-3},
])
def gds_from_lambda(lam, i_d):
    """Output conductance of a saturated device, in S.

    Formula: gds = lambda ID
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (gds2 + gds4 = lambda_n Ibias/2 + lambda_p Ibias/2).
    Names: any device; lam is lambda_n or lambda_p of bowgm's table (gds/ID at VDS = 0.9 V,
        architecture 5.1), which makes this relation exact at the table's point.
    Derive: ID = (k/2) Veff^2 (1 + lambda VDS) differentiated in VDS and divided by ID gives
        lambda/(1 + lambda VDS); its first order in lambda is the lecture's lambda.
    """
    args("gds_from_lambda", lam=lam, i_d=i_d)
    return lam * i_d


def derive_veff_square_law():
    """Square law ID = (muCox/2)(W/L) Veff^2 solved for the positive Veff."""
    i_d, mu_cox, w_over_l = symbols("i_d mu_cox w_over_l")
    veff = sp.Symbol("veff", positive=True)
    return sp.solve(sp.Eq(i_d, mu_cox / 2 * w_over_l * veff ** 2), veff)[0]


@formula(derive_veff_square_law, [
    {"i_d": 5e-6, "mu_cox": 270e-6, "w_over_l": 10.0},
    {"i_d": 42e-6, "mu_cox": 60e-6, "w_over_l": 32.0},
    {"i_d": 1e-3, "mu_cox": 270e-6, "w_over_l": 100.0},
])
def veff_square_law(i_d, mu_cox, w_over_l):
    """Square-law effective voltage, in V. Strong inversion only: per design review DR-5 the
    sizer's Veff is veff_from_gm_id, not this; it serves the lecture's W/L arithmetic.

    Formula: Veff = sqrt(2 ID/(muCox W/L))
    Seed: One- and Two-Transistor Amplifiers, differential input stage: small-signal gain
        analysis (Veff1,2 = sqrt((2 Id1,2/(mun Cox)) (L/W)1,2)); Operational Amplifier,
        section II (systematic offset, VGS = VTH + sqrt(2 ID/(mu C (W/L)))).
    Names: any device; mu_cox is mun Cox or mup Cox in A/V^2, w_over_l its W/L.
    Derive: ID = (muCox/2)(W/L) Veff^2 solved for the positive root.
    """
    args("veff_square_law", i_d=i_d, mu_cox=mu_cox, w_over_l=w_over_l)
    return math.sqrt(2 * i_d / (mu_cox * w_over_l))
