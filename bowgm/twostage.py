"""The two-stage amplifier's small-signal and large-signal figures at one corner, shared by
the OTA (with Cc and Rz) and the comparator (no Cc: M5's gate-drain capacitance is its
Miller capacitor). Architecture 2.2 and 12.2; every formula comes from bowgm.equations.

Device names (architecture 2.2): M1, M2 the pair, M3, M4 the mirror load, M5 the second
stage, M6 the bias diode, M7 the tail, M8 the sink. A "point" is one device's operating
point: current i, gm (through gm_from_veff, design review DR-4), gds, VGS and the
capacitances cgg (the gate's whole capacitance, overlaps included: the tables' cgg_tot_f),
cgd (gate to drain with its overlap) and cdd (the drain's, with the overlap and the drain
junction) in F for its drawn width, from the device tables at its current density.

Capacitances of the lecture's AC model (Operational Amplifier, section III: C1 on node 1,
C2 on the output, Cc between them):
  Cc' = Cc + Cgd5                    M5's gate-drain capacitance adds to the drawn Cc
  C1  = (Cgg5 - Cgd5) + Cdd2 + Cdd4 + the wiring on n1
  C2  = (Cdd5 - Cgd5) + Cdd8 + CL + the wiring on out
where Cdd is a drain's whole capacitance with the other terminals at AC ground (its
gate-drain and junction parts included), as the tables give it.
"""
import cmath
import math

import numpy as np

from bowgm import equations as eq
from bowgm.tables import TableLookupError

FORMULAS = ("gm_from_veff", "veff_from_gm_id", "pair_gain", "cs_mirror_gain", "gbw", "slew_first",
            "slew_limit", "miller_p1", "miller_p2", "miller_p3_rz", "miller_zero", "miller_zero_rz", "miller_rz_s1",
            "miller_rz_s2", "miller_rz_s3", "mirror_pole", "mirror_zero", "pair_zero", "cmir_low",
            "cmir_high", "thermal_noise")


def check_formulas():
    for f in FORMULAS:
        eq.check(f)


def point(tab, flavour, l_um, w_um, i_d):
    """One device's operating point from the corner's table at its current density."""
    p = tab.at_density(flavour, l_um, i_d / (w_um / l_um))
    for key in ("cgg_tot_per_um", "cgd_per_um", "cdd_per_um", "cdg_per_um"):
        if key not in p:
            raise TableLookupError(f"the table of {flavour} L = {l_um:g} um at {tab.corner} has no column "
                                   f"{key.replace('_per_um', '_f')}")
    veff = eq.veff_from_gm_id(p["gm_id"])
    return {"i": i_d, "veff": veff, "gm": eq.gm_from_veff(i_d, veff), "gds": p["gds_id"] * i_d, "vgs": p["vgs"],
            "cgg": p["cgg_tot_per_um"] * w_um, "cgd": p["cgd_per_um"] * w_um, "cdd": p["cdd_per_um"] * w_um,
            "cdg": p["cdg_per_um"] * w_um}


def scaled(p, k):
    """A point scaled by k in current and width: the same density, so gm/ID, gds/ID and the
    capacitances per width stay; currents, conductances and capacitances scale."""
    return {**p, "i": p["i"] * k, "gm": p["gm"] * k, "gds": p["gds"] * k,
            "cgg": p["cgg"] * k, "cgd": p["cgd"] * k, "cdd": p["cdd"] * k, "cdg": p["cdg"] * k}


def angle_deg(w, poles, zeros):
    """The phase of prod(1 - s/z)/prod(1 - s/p) at s = jw, in degrees, summed factor by
    factor (no wrapping past -180). Poles must lie in the left half plane (real or in
    conjugate pairs): each factor's phase then stays within (-90, 180) degrees. A
    left-half-plane zero leads, a right-half-plane zero lags."""
    phase = 0.0
    for p in poles:
        if not p.real < 0:
            raise ValueError(f"pole {p:g} rad/s is not in the left half plane")
        phase -= math.degrees(cmath.phase(1 - 1j * w / p))
    for z in zeros:
        if math.isinf(z):
            continue
        phase += math.degrees(math.atan(w / abs(z))) * (1 if z < 0 else -1)
    return phase


def poles_of(s1, s2, s3):
    """The roots of 1 + s1 s + s2 s^2 + s3 s^3 (s3 = 0: of second order), smallest first."""
    coeffs = [s3, s2, s1, 1.0] if s3 > 0 else [s2, s1, 1.0]
    roots = [complex(r) for r in np.roots(coeffs)]
    roots = [r.real if abs(r.imag) <= 1e-9 * abs(r) else r for r in roots]
    return sorted(roots, key=abs)


def magnitude(a0, w, poles, zeros):
    value = a0
    s = 1j * w
    for p in poles:
        value /= abs(1 - s / p)
    for z in zeros:
        if not math.isinf(z):
            value *= abs(1 - s / z)
    return value


def crossover(a0, poles, zeros):
    """The frequency (rad/s) where |T(jw)| = 1 for T = a0 prod(1 - s/z)/prod(1 - s/p), and the
    phase margin 180 + arg T there (degrees). The dominant pole is the first; the search
    runs in log w between it and 100 a0 |p1| (past the gain-bandwidth product)."""
    lo, hi = abs(poles[0]), 100 * a0 * abs(poles[0])
    if magnitude(a0, lo, poles, zeros) <= 1:
        raise ValueError(f"the loop gain {a0:g} is not above 1 past the dominant pole")
    if magnitude(a0, hi, poles, zeros) >= 1:
        raise ValueError("the loop gain does not fall to 1 within 100 times the gain-bandwidth product")
    llo, lhi = math.log(lo), math.log(hi)
    flo = math.log(magnitude(a0, lo, poles, zeros))
    fhi = math.log(magnitude(a0, hi, poles, zeros))
    side = 0
    for _ in range(100):
        lm = (llo * fhi - lhi * flo) / (fhi - flo)          # regula falsi (Illinois) in log-log
        fm = math.log(magnitude(a0, math.exp(lm), poles, zeros))
        if abs(fm) < 1e-10 or lhi - llo < 1e-12:
            break
        if fm > 0:
            llo, flo = lm, fm
            if side == 1:
                fhi /= 2
            side = 1
        else:
            lhi, fhi = lm, fm
            if side == -1:
                flo /= 2
            side = -1
    w = math.exp(lm)
    return w, 180.0 + angle_deg(w, poles, zeros)


def small_signal(m1, m2, m4, m5, m8, cc, rz, cload, c_wire_n1, c_wire_out, c_wire_d1=0.0, follower=True):
    """Gain, poles, zero, the unity-gain crossover and the phase margin of the follower's loop
    (beta = 1) from the points of M1, M2, M4 (= M3), M5, M8 and the drawn Cc and Rz (Rz = 0:
    none). Cc = 0 is the comparator's case: M5's Cgd is the whole Miller capacitance. The
    mirror load's pole and zero (mirror_pole, mirror_zero) and the pair's right-half-plane
    zero (pair_zero) multiply the lecture's model. follower=True: inn is out, so M1's gate
    loads out with its gate-drain capacitance (d1 is near ground) and half of the rest (its
    source, the tail, moves by half the input)."""
    a1 = eq.pair_gain(m1["gm"], m2["gds"], m4["gds"])
    a2 = abs(eq.cs_mirror_gain(m5["gm"], m5["gds"], m8["gds"]))
    r1 = 1 / (m2["gds"] + m4["gds"])
    r2 = 1 / (m5["gds"] + m8["gds"])
    cc_eff = cc + m5["cgd"]
    c1 = (m5["cgg"] - m5["cgd"]) + m2["cdd"] + m4["cdd"] + c_wire_n1
    c2 = (m5["cdd"] - m5["cgd"]) + m8["cdd"] + cload + c_wire_out
    if follower:
        c2 += m1["cgd"] + (m1["cgg"] - m1["cgd"]) / 2
    # The loop gain of the lecture's model with Rz, as its transfer function: A0 (1 - s/z)
    # over 1 + s1 s + s2 s^2 + s3 s^3 (Operational Amplifier, section III); its poles are
    # the denominator's roots. P1, P2 and P3 by the lecture's separated-pole formulas are
    # reported beside them.
    s1 = eq.miller_rz_s1(m5["gm"], r1, r2, c1, c2, cc_eff, rz)
    s2 = eq.miller_rz_s2(m5["gm"], r1, r2, c1, c2, cc_eff, rz)
    s3 = eq.miller_rz_s3(m5["gm"], r1, r2, c1, c2, cc_eff, rz)
    poles = poles_of(s1, s2, s3)
    z = eq.miller_zero_rz(m5["gm"], cc_eff, rz)
    # d1: M3's gate to source and drain junction (its gate-drain capacitance is shorted), M4's
    # gate, M1's drain, the wiring
    c_d1 = (m4["cgg"] - m4["cgd"]) + (m4["cdd"] - m4["cgd"]) + m4["cgg"] + m1["cdd"] + c_wire_d1
    pm_, zm = eq.mirror_pole(m4["gm"], c_d1), eq.mirror_zero(m4["gm"], c_d1)
    zp = eq.pair_zero(m1["gm"], m1["cdg"])
    w, pm = crossover(a1 * a2, poles + [pm_], [z, zm, zp])
    p1 = eq.miller_p1(m5["gm"], r1, r2, cc_eff)
    p2 = eq.miller_p2(m5["gm"], c1, c2, cc_eff)
    p3 = eq.miller_p3_rz(rz, c1, c2, cc_eff) if rz > 0 else None
    return {"a1": a1, "a2": a2, "gain_db": 20 * math.log10(a1 * a2), "ugf_mhz": w / (2 * math.pi) / 1e6,
            "gbw_mhz": eq.gbw(m1["gm"], cc_eff) / (2 * math.pi) / 1e6, "pm_deg": pm,
            "p1_hz": p1 / (2 * math.pi), "p2_mhz": p2 / (2 * math.pi) / 1e6,
            "p3_mhz": (p3 / (2 * math.pi) / 1e6) if p3 else None, "zero_mhz": z / (2 * math.pi) / 1e6,
            "poles_mhz": [round(abs(p) / (2 * math.pi) / 1e6, 6) for p in poles[1:]],
            "mirror_pole_mhz": pm_ / (2 * math.pi) / 1e6, "c_d1_ff": c_d1 * 1e15,
            "pair_zero_mhz": zp / (2 * math.pi) / 1e6,
            "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15, "cc_eff_ff": cc_eff * 1e15}


def cmir_bounds(tab, m1_dev, m1, m4, m7, vdd):
    """Both bounds of the input common mode (One- and Two-Transistor Amplifiers, differential
    input stage: CMIR). At the bottom the tail sits at VDSsat7 = Veff7, so M1's VSB is Veff7;
    its Vtn is VGS1 - Veff1 there (VGS from the tables, linear in VSB between the 0 and
    0.3 V sweeps; Veff = 2/(gm/ID): design review DR-5)."""
    flav, l_um, w_um = m1_dev
    dens = m1["i"] / (w_um / l_um)
    v0 = tab.at_density(flav, l_um, dens)["vgs"]
    v3 = tab.vgs_body(flav, l_um, dens)
    from bowgm import char
    vtn1 = v0 + (v3 - v0) * m7["veff"] / char.VSB - m1["veff"]
    vtp3 = m4["vgs"] - m4["veff"]
    return eq.cmir_low(m7["veff"], vtn1, m1["veff"]), eq.cmir_high(vdd, m4["veff"], vtp3, vtn1)


def slews(i7, i8, cc_eff, c_out):
    """Rising and falling slew of the follower (Operational Amplifier, section IV): the tail
    into Cc' on the way up, the lesser of I7/Cc' and I8/(C + Cc') on the way down, where C is
    the whole capacitance on out (C2: the load, the drains and the wiring)."""
    return eq.slew_first(i7, cc_eff) / 1e6, eq.slew_limit(i7, i8, cc_eff, c_out) / 1e6


def angle_check(a0, poles, zeros, w):
    """180 + arg T(jw) evaluated as a complex number (for tests: wraps past -180)."""
    t = a0
    for p in poles:
        t /= (1 - 1j * w / p)
    for z in zeros:
        t *= (1 - 1j * w / z)
    return 180 + math.degrees(cmath.phase(t))
