"""Zero systematic offset of the two-stage OTA: the W/L ratio of M5 to M4 against M8 to M7."""
import sympy as sp

from .core import args, formula, symbols


def derive_zero_offset_ratio():
    """Device law at equal gate voltages and the two branch currents, solved for (W/L)5/(W/L)4.

    VGS4 = VGS5 (the slide's VDS3 = VDS4 = VGS4 = VGS5) gives M4 and M5 one Veff, so
    ID = (kp/2)(W/L) Veffp^2 for both; M7 and M8 share M6's gate, ID = (kn/2)(W/L) Veffn^2;
    ID4 = ID7/2 and ID5 = ID8.
    """
    wl7, wl8 = symbols("wl7 wl8")
    wl4, wl5, kp, kn, id7 = symbols("wl4 wl5 kp kn id7")
    veffn, veffp, id4, id5, id8 = symbols("veffn veffp id4 id5 id8")
    eqs = [
        sp.Eq(id7, kn / 2 * wl7 * veffn ** 2),
        sp.Eq(id8, kn / 2 * wl8 * veffn ** 2),
        sp.Eq(id4, id7 / 2),
        sp.Eq(id4, kp / 2 * wl4 * veffp ** 2),
        sp.Eq(id5, id8),
        sp.Eq(id5, kp / 2 * wl5 * veffp ** 2),
    ]
    sol = sp.solve(eqs, [veffn, id8, id4, veffp, id5, wl5], dict=True)
    return sp.simplify(sol[0][wl5] / wl4)


@formula(derive_zero_offset_ratio, [
    {"wl7": 8.0, "wl8": 32.0},
    {"wl7": 10.0, "wl8": 5.0},
    {"wl7": 3.0, "wl8": 7.0},
])
def zero_offset_ratio(wl7, wl8):
    """The (W/L)5/(W/L)4 that zeroes the systematic offset, given M7's and M8's W/L (V/V, a ratio).

    Formula: (W/L)5/(W/L)4 = 2 (W/L)8/(W/L)7
    Seed: Operational Amplifier, section II (DC design: systematic offset).
    Names: the offset slide numbers the devices as bowgm does (architecture 2.2): M4 the
        mirror load on n1, M5 the second stage, M7 the tail, M8 the second-stage sink. With
        equal L and W4 = W5 it gives W8 = W7/2, as the slide says.
    Derive: the square law at VGS4 = VGS5 and at M7's and M8's common gate, with ID4 = ID7/2
        and ID5 = ID8, solved for (W/L)5; it holds for any law ID = (W/L) f(VGS), not only the
        square law, as muCox and Veff cancel.
    """
    args("zero_offset_ratio", wl7=wl7, wl8=wl8)
    return 2 * wl8 / wl7


def derive_random_offset_sigma():
    """Currents into n1 with the pair's and the loads' threshold differences as sources:
    gm1 (vin - dvt12) - gm3 dvt34 = 0 solved for vin; the two differences are independent,
    each with the variance of two devices, so the variance is the sum of the squared
    coefficients times 2 sigma^2."""
    sigma_vt1, sigma_vt3, gm_in, gm3 = symbols("sigma_vt1 sigma_vt3 gm_in gm3")
    vin, dvt12, dvt34 = sp.symbols("vin dvt12 dvt34")
    vos = sp.solve(sp.Eq(gm_in * (vin - dvt12) - gm3 * dvt34, 0), vin)[0]
    c12, c34 = sp.diff(vos, dvt12), sp.diff(vos, dvt34)
    return sp.sqrt(c12 ** 2 * 2 * sigma_vt1 ** 2 + c34 ** 2 * 2 * sigma_vt3 ** 2)


@formula(derive_random_offset_sigma, [
    {"sigma_vt1": 0.86e-3, "sigma_vt3": 3.6e-3, "gm_in": 100e-6, "gm3": 40e-6},
    {"sigma_vt1": 1e-3, "sigma_vt3": 1e-3, "gm_in": 1e-4, "gm3": 1e-4},
    {"sigma_vt1": 2e-3, "sigma_vt3": 5e-3, "gm_in": 50e-6, "gm3": 10e-6},
])
def random_offset_sigma(sigma_vt1, sigma_vt3, gm_in, gm3):
    """Standard deviation of the input offset from threshold mismatch alone, in V.

    Formula: sigma(Vos) = sqrt(2 sigma_Vt1^2 + (gm3/gm1)^2 2 sigma_Vt3^2)
    Seed: Operational Amplifier, section II (random offset: Vos = dVT(1-2) + dVT(3-4) gm3/gm1
        + the W/L terms, which this form leaves out).
    Names: sigma_vt1 is one pair device's threshold sigma (M1 or M2), sigma_vt3 one load's
        (M3 or M4); for Pelgrom's law each is A_VT/sqrt(W L). gm_in = gm1, gm3 the load's.
    Derive: the current into n1 with the two threshold differences as sources, solved for the
        input that nulls it; independent differences of two devices each.
    """
    args("random_offset_sigma", sigma_vt1=sigma_vt1, sigma_vt3=sigma_vt3, gm_in=gm_in, gm3=gm3)
    return (2 * sigma_vt1 ** 2 + (gm3 / gm_in) ** 2 * 2 * sigma_vt3 ** 2) ** 0.5
