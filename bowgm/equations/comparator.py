"""The uncompensated two-stage as a comparator under a slow ramp (architecture 12.2, design
review NR-2): the first stage's fall from vdd to its balance, then the second stage's rise.

Model: the ramp on inp crosses inn at t = 0; the pair drives gm1 vid into n1 (One- and
Two-Transistor Amplifiers, differential input stage). Before the crossing n1 is held near
vdd (M4 in its triode region) and M5 is off, so n1 must fall by Y0 to its balance (where M5
carries I8) before out moves: design review NR-2's dead zone, whose R1 -> infinity limit is
dead_zone, t1 = sqrt(2 C1 dV/(gm1 slope)). With the first stage's finite R1 (its gain A1 =
gm1 R1) n1 leaves vdd before the crossing, once the static fall A1 vid reaches Y0, and
follows it with the lag R1 C1 (first_stage_fall); a first run on the schematic (a 10 uA
comparator, tt) gave 50 ns where the R1 -> infinity form gave 102 ns. Past the balance n1
falls at A1 slope and M5's gm2 charges out (second_stage_time) until out reaches vdd/2.
"""
import math

import sympy as sp

from .core import args, formula, symbols


def derive_dead_zone():
    """The charge C1 dV that the growing current gm1 slope t must take out of n1:
    integral of gm1 slope t dt from 0 to t1 = C1 dV, solved for t1."""
    c1, dv, gm_in, slope = symbols("c1 dv gm_in slope")
    t = sp.Symbol("t", positive=True)
    charge = sp.integrate(gm_in * slope * t, (t, 0, t))
    return sp.solve(sp.Eq(charge, c1 * dv), t)[0]


@formula(derive_dead_zone, [
    {"c1": 30e-15, "dv": 0.45, "gm_in": 120e-6, "slope": 1e5},
    {"c1": 100e-15, "dv": 0.6, "gm_in": 50e-6, "slope": 1e5},
    {"c1": 1e-12, "dv": 1.0, "gm_in": 1e-3, "slope": 1e6},
])
def dead_zone(c1, dv, gm_in, slope):
    """Time from the ramp crossing inn until n1 has fallen by dV (M5 starts to conduct), in s.

    Formula: t1 = sqrt(2 C1 dV/(gm1 slope))
    Seed: One- and Two-Transistor Amplifiers, differential input stage (the pair's current
        gm1 vid into n1); the dead zone itself is design review NR-2's term.
    Names: gm1 = gm_in (M1, M2); C1 everything on n1 while out is held low (M5's gate, its
        gate-drain capacitance, M2's and M4's drains, the wiring); dV the fall of n1 from
        vdd until M5 carries I8 (M5's VSG there); slope the ramp's, V/s.
    Derive: the integral of gm1 slope t over [0, t1] set equal to C1 dV, solved for t1.
    """
    args("dead_zone", c1=c1, dv=dv, gm_in=gm_in, slope=slope)
    return (2 * c1 * dv / (gm_in * slope)) ** 0.5


def derive_first_stage_fall():
    """The first stage as the lecture's R1 // C1 driven by the pair's current gm1 vid (One-
    and Two-Transistor Amplifiers, differential stage; Operational Amplifier, section III's
    R1 and C1): tau dy/dt + y = A1 slope t with tau = R1 C1, A1 = gm1 R1, y the fall of n1
    below its balance; n1 held at vdd (y = -Y0) until the static fall A1 slope t reaches it,
    at t0 = -Y0/(A1 slope). Solved with sympy's dsolve."""
    t, a1, slope, tau, y0 = symbols("t a1 slope tau y0")
    y = sp.Function("y")
    t0 = -y0 / (a1 * slope)
    return sp.dsolve(sp.Eq(tau * y(t).diff(t) + y(t), a1 * slope * t), y(t), ics={y(t0): -y0}).rhs


@formula(derive_first_stage_fall, [
    {"t": 20e-9, "a1": 80.0, "slope": 1e5, "tau": 70e-9, "y0": 0.4},
    {"t": 5e-9, "a1": 57.0, "slope": 1e5, "tau": 12e-9, "y0": 0.43},
    {"t": 1e-7, "a1": 200.0, "slope": 1e6, "tau": 1e-7, "y0": 0.6},
])
def first_stage_fall(t, a1, slope, tau, y0):
    """The fall of n1 below its balance, in V, at a time t after the ramp crosses inn (it
    reaches 0, the balance, at the first stage's delay; negative before).

    Formula: y = A1 slope [(t - tau) + tau exp(-(t - t0)/tau)], t0 = -Y0/(A1 slope), tau = R1 C1
    Seed: One- and Two-Transistor Amplifiers, differential input stage (A1 = gm1 (rds2 //
        rds4)); Operational Amplifier, section III (R1 and C1 of node 1); the ramp drive and
        the start from vdd are design review NR-2's dead zone, of which dead_zone is the
        R1 -> infinity limit.
    Names: A1 the first stage's gain (pair_gain), tau = R1 C1 with R1 = 1/(gds2 + gds4) and C1
        everything on n1 while out is low; Y0 the fall from vdd to the balance (M5's VSG at
        I8 less M4's Veff: M4 leaves the triode region there); slope the ramp's, V/s.
    Derive: tau dy/dt + y = A1 slope t with y(t0) = -Y0, solved by sympy's dsolve.
    """
    args("first_stage_fall", t=t, a1=a1, slope=slope, tau=tau, y0=y0)
    t0 = -y0 / (a1 * slope)
    return a1 * slope * ((t - tau) + tau * math.exp(-(t - t0) / tau))


def derive_second_stage_time():
    """out charged by gm2 y(t) into C2 with y = A1 slope t past the balance (the first stage
    then falls at its static rate): the integral of gm2 A1 slope t/C2 over [0, t2] set equal
    to vdd/2, solved for t2."""
    c2, vdd, gm_out, a1, slope = symbols("c2 vdd gm_out a1 slope")
    t = sp.Symbol("t", positive=True)
    rise = sp.integrate(gm_out * a1 * slope * t / c2, (t, 0, t))
    return sp.solve(sp.Eq(rise, vdd / 2), t)[0]


@formula(derive_second_stage_time, [
    {"c2": 27e-15, "vdd": 1.8, "gm_out": 52e-6, "a1": 80.0, "slope": 1e5},
    {"c2": 30e-15, "vdd": 1.62, "gm_out": 100e-6, "a1": 57.0, "slope": 1e5},
    {"c2": 1e-12, "vdd": 1.98, "gm_out": 1e-3, "a1": 200.0, "slope": 1e6},
])
def second_stage_time(c2, vdd, gm_out, a1, slope):
    """The time from the first stage's balance until out reaches vdd/2, in s.

    Formula: t2 = sqrt(C2 vdd/(gm2 A1 slope))
    Seed: One- and Two-Transistor Amplifiers, common source (the second stage's gm2 into its
        load); Operational Amplifier, section III (C2 on out); the ramp drive is design
        review NR-2's.
    Names: gm2 = gm_out = gm5 (M5); C2 on out (the load, the drains, the wiring); A1 the
        first stage's gain, so that n1 falls at A1 slope past its balance.
    Derive: the integral of gm2 A1 slope t/C2 over [0, t2] set equal to vdd/2, solved for t2.
    """
    args("second_stage_time", c2=c2, vdd=vdd, gm_out=gm_out, a1=a1, slope=slope)
    return (c2 * vdd / (gm_out * a1 * slope)) ** 0.5


def derive_cm_offset():
    """The tail current moves with the common mode (dvcm gds7/I7 of it) while the sink I8 does
    not: the balance of n1, where M5 carries I8, moves by that fraction over M5's gm/ID (the
    current through M4 changed, not M5's); referred to the input through the first stage's
    gain A1."""
    dvcm, gds_per_i, gm_id5, a1 = symbols("dvcm gds_per_i gm_id5 a1")
    dn1 = dvcm * gds_per_i / gm_id5
    return dn1 / a1


@formula(derive_cm_offset, [
    {"dvcm": 0.4, "gds_per_i": 0.146, "gm_id5": 6.0, "a1": 61.0},
    {"dvcm": 0.4, "gds_per_i": 0.09, "gm_id5": 10.0, "a1": 100.0},
    {"dvcm": 0.2, "gds_per_i": 0.3, "gm_id5": 4.0, "a1": 40.0},
])
def cm_offset(dvcm, gds_per_i, gm_id5, a1):
    """How far the comparator's input offset moves, in V, when the common mode moves by dvcm.

    Formula: dvos = dvcm (gds7/I7)/((gm/ID)5 A1)
    Seed: Operational Amplifier, section II (systematic offset: ID4 = ID7/2 and ID5 = ID8 hold
        only while M7 and M8 carry their mirrored currents) and section VI (the tail's finite
        output resistance as the common mode moves).
    Names: gds_per_i = gds7/I7 of the tail M7 (its drain follows the common mode); gm_id5 the
        gm/ID of M5 (its VSG must move by dI/I over it); a1 the first stage's gain.
    Derive: n1's balance moves by dvcm gds7/I7/(gm/ID)5, referred to the input over A1.
    """
    args("cm_offset", dvcm=dvcm, gds_per_i=gds_per_i, gm_id5=gm_id5, a1=a1)
    return dvcm * gds_per_i / (gm_id5 * a1)


def derive_triode_fraction():
    """The square law's drain current below saturation over its current in saturation at the
    same VGS: (k/2)(2 Veff VDS - VDS^2) over (k/2) Veff^2, with Vdsat = Veff."""
    vds, vdsat = symbols("vds vdsat")
    k = sp.Symbol("k", positive=True)
    return sp.simplify(k / 2 * (2 * vdsat * vds - vds ** 2) / (k / 2 * vdsat ** 2))


@formula(derive_triode_fraction, [
    {"vds": 0.37, "vdsat": 0.82},
    {"vds": 0.1, "vdsat": 0.2},
    {"vds": 0.5, "vdsat": 0.51},
])
def triode_fraction(vds, vdsat):
    """The fraction of its saturated current a device carries at VDS (1 at and past Vdsat).

    Formula: ID/ID,sat = (VDS/Vdsat)(2 - VDS/Vdsat) for VDS < Vdsat, else 1
    Seed: One- and Two-Transistor Amplifiers, differential input stage (the square law,
        Veff = sqrt(2 ID/(mun Cox W/L)), and its condition that every device stays in
        saturation, VDS > Veff); M5 leaves saturation as out nears vdd on the comparator's
        rising edge (a first run on the schematic: at tt M5 carried 35 uA at VSD = 0.37 V
        where its table at VDS = 0.9 V gives 57 uA).
    Names: any device; vds its VDS (VSD for M5), vdsat = Veff = 2 ID/gm at its VGS.
    Derive: (k/2)(2 Veff VDS - VDS^2)/((k/2) Veff^2), simplified.
    """
    args("triode_fraction", vds=vds, vdsat=vdsat)
    if vds >= vdsat:
        return 1.0
    x = vds / vdsat
    return x * (2 - x)


def derive_bias_kick():
    """Charge on the bias line nb (M6, M7 and M8's gates; M6's diode too slow to act within
    an edge) is kept: M8's gate gives up (1/3) Cox W L Veff8 as its channel goes from VDS = 0
    (Cox W L Veff8) to saturation ((2/3) Cox W L Veff8, where its intrinsic Cgg = (2/3) Cox
    W L), and its gate-drain overlap Cgd8 couples out's rise to v_out: C_nb dVnb = Cgd8 v_out +
    (Q_triode - Q_sat)."""
    v_out, cgd8, cgg8, veff8, c_nb = symbols("v_out cgd8 cgg8 veff8 c_nb")
    dvnb = sp.Symbol("dvnb")
    cox_wl = sp.Rational(3, 2) * cgg8
    q_triode, q_sat = cox_wl * veff8, sp.Rational(2, 3) * cox_wl * veff8
    return sp.solve(sp.Eq(c_nb * dvnb, cgd8 * v_out + (q_triode - q_sat)), dvnb)[0]


@formula(derive_bias_kick, [
    {"v_out": 0.9, "cgd8": 4e-15, "cgg8": 161e-15, "veff8": 0.109, "c_nb": 530e-15},
    {"v_out": 0.3, "cgd8": 3.85e-15, "cgg8": 155e-15, "veff8": 0.131, "c_nb": 510e-15},
    {"v_out": 1.9, "cgd8": 1e-14, "cgg8": 4e-13, "veff8": 0.2, "c_nb": 2e-12},
])
def bias_kick(v_out, cgd8, cgg8, veff8, c_nb):
    """How far the bias line nb rises, in V, once out has risen from 0 to v_out (M8 held in its
    triode region at VDS = 0 before the edge, saturated after it).

    Formula: dVnb = (Cgd8 v_out + Cgg8 Veff8/2)/C_nb
    Seed: Operational Amplifier, section IV (the slew of out is the source's current less
        the sink's I8 into the load; here the sink's current moves with its gate); the gate
        charge of the square law, as in One- and Two-Transistor Amplifiers (Veff). A first
        run on the schematic (tt) had nb 30 mV over its DC value after the rise, M8 carrying
        11.6 uA against its 7.2 uA at DC, the line settling back over tens of ns.
    Names: cgd8 M8's gate-drain capacitance with the overlap; cgg8 M8's intrinsic gate
        capacitance in saturation (without the overlaps); veff8 = 2 ID/gm of M8; c_nb the
        line's capacitance (the gates of M6, M7 and M8 with their overlaps).
    Derive: C_nb dVnb = Cgd8 v_out + (Cox W L - (2/3) Cox W L) Veff8 with Cox W L = (3/2) Cgg8,
        solved for dVnb.
    """
    args("bias_kick", v_out=v_out, cgd8=cgd8, cgg8=cgg8, veff8=veff8, c_nb=c_nb)
    return (cgd8 * v_out + cgg8 * veff8 / 2) / c_nb
