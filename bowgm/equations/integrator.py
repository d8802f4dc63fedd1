"""The ramp generator (architecture 12.3): the OTA as an inverting integrator, vstart on its
non-inverting input, R from its inverting input x to vss, C from out to x.

The OTA holds x at vstart, so R draws vstart/R out of x; that current can only come through
C from out, which rises at vstart/(R C). Its start: when the reset switch opens, the loop
tracks the ramp with the lag of a single-pole loop, 1/(2 pi UGF), so the ramp's line sits
slope/(2 pi UGF) under vstart at the falling edge of rst (Operational Amplifier, section III:
the dominant pole; the integrator itself is beyond the lecture's text).
"""
import math

import sympy as sp

from .core import args, formula, symbols


def derive_integrator_slope():
    """Nodal equation of x held at vstart: the current vstart/R into R comes through C, so
    C d(out - x)/dt = vstart/R, solved for d(out)/dt."""
    v_in, r_int, c_int = symbols("v_in r_int c_int")
    slope = sp.Symbol("slope")
    return sp.solve(sp.Eq(c_int * slope, v_in / r_int), slope)[0]


@formula(derive_integrator_slope, [
    {"v_in": 0.68, "r_int": 3.2e6, "c_int": 1.8e-12},
    {"v_in": 0.5, "r_int": 1e6, "c_int": 4e-12},
    {"v_in": 1.0, "r_int": 1e5, "c_int": 1e-11},
])
def integrator_slope(v_in, r_int, c_int):
    """The ramp's slope, in V/s.

    Formula: slope = vstart/(R C)
    Seed: Operational Amplifier, section I (the op amp in negative feedback holds its inputs
        together); the integrator is a textbook circuit beyond the lecture's text.
    Names: v_in the voltage on the inverting input (vstart, held by the OTA), R from it to
        vss, C from out to it.
    Derive: C d(out)/dt = vstart/R at the inverting input, solved for the slope.
    """
    args("integrator_slope", v_in=v_in, r_int=r_int, c_int=c_int)
    return v_in / (r_int * c_int)


def derive_ramp_lag():
    """A single-pole loop (unity-gain frequency wu) tracking a ramp s t: the error e obeys
    de/dt = s - wu e; its steady value is s/wu."""
    slope, ugf_hz = symbols("slope ugf_hz")
    e = sp.Symbol("e")
    return sp.solve(sp.Eq(slope - 2 * sp.pi * ugf_hz * e, 0), e)[0]


@formula(derive_ramp_lag, [
    {"slope": 1.16e5, "ugf_hz": 10e6},
    {"slope": 1e5, "ugf_hz": 5e6},
    {"slope": 1.6e5, "ugf_hz": 20e6},
])
def ramp_lag(slope, ugf_hz):
    """How far a ramp followed by a single-pole loop lags it, in V: the line through the
    ramp sits this far under vstart at the falling edge of rst.

    Formula: e = slope/(2 pi UGF)
    Seed: Operational Amplifier, section III (the dominant pole: the loop's gain falls as
        UGF/f); the ramp's tracking error is a textbook result beyond the lecture's text.
    Names: slope the ramp's, V/s; ugf_hz the OTA's unity-gain frequency in this loop.
    Derive: de/dt = slope - 2 pi UGF e at its steady state, solved for e.
    """
    args("ramp_lag", slope=slope, ugf_hz=ugf_hz)
    return slope / (2 * math.pi * ugf_hz)
