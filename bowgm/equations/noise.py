"""Input-referred thermal noise of the first stage."""
import sympy as sp

from .core import K_B, K_B_EXACT, args, formula, symbols


def derive_thermal_noise():
    """Output current noise of the stage referred to its input through gm1.

    Each device's input-referred thermal noise is 4kT (2/3)/gm; at the output
    io^2 = gm1^2 (veq1^2 + veq2^2) + gm3^2 (veq3^2 + veq4^2), and veqT^2 = io^2/gm1^2.
    """
    gm_in, gm3, temp_k = symbols("gm_in gm3 temp_k")
    def veq2(gm):
        return 4 * K_B_EXACT * temp_k * sp.Rational(2, 3) / gm
    io2 = gm_in ** 2 * (veq2(gm_in) + veq2(gm_in)) + gm3 ** 2 * (veq2(gm3) + veq2(gm3))
    return sp.simplify(io2 / gm_in ** 2)


@formula(derive_thermal_noise, [
    {"gm_in": 102e-6, "gm3": 60e-6, "temp_k": 300.15},
    {"gm_in": 100e-6, "gm3": 100e-6, "temp_k": 398.15},
    {"gm_in": 1e-3, "gm3": 0.3e-3, "temp_k": 233.15},
])
def thermal_noise(gm_in, gm3, temp_k):
    """Input-referred thermal noise density of the first stage, in V^2/Hz (its square root
    times 1e9 is nV/rtHz, the unit of noise.vn_nv).

    Formula: veqT^2 = 4kT (4/3)/gm1 (1 + gm3/gm1)
    Seed: Operational Amplifier, section VIII (noise in CMOS op amps: thermal noise).
    Names: the slide's gm1 is bowgm's gm_in = gm1 = gm2, its gm3 bowgm's gm3 = gm4 (mirror
        load M3, M4); temp_k in kelvin (27 C is 300.15 K); k the Boltzmann constant.
    Derive: each device's 4kT (2/3)/gm, the four summed at the output with gains gm1 and gm3
        as the slide's io^2, referred back to the input through gm1.
    """
    args("thermal_noise", gm_in=gm_in, gm3=gm3, temp_k=temp_k)
    return 4 * K_B * temp_k * (4 / 3) / gm_in * (1 + gm3 / gm_in)
