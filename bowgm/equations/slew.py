"""Slew rate of the two-stage Miller OTA: first stage into Cc, output stage into CL + Cc."""
import sympy as sp

from .core import args, formula, symbols


def derive_slew_first():
    """All of the tail current I7 charges Cc, whose output plate is held by the Miller loop:
    Cc dvo/dt = I7 (the slide's Vo = (1/Cc) integral of ISS dt), solved for dvo/dt."""
    i7, cc = symbols("i7 cc")
    t = sp.Symbol("t", real=True)
    v = sp.Function("v")
    sol = sp.dsolve(sp.Eq(cc * v(t).diff(t), i7), v(t))
    return sp.simplify(sol.rhs.diff(t))


SLEW_FIRST_POINTS = [
    {"i7": 10e-6, "cc": 1.37e-12},
    {"i7": 4.1e-6, "cc": 2e-12},
    {"i7": 100e-6, "cc": 5e-12},
]


@formula(derive_slew_first, SLEW_FIRST_POINTS)
def slew_first(i7, cc):
    """Slew rate set by the first stage, in V/s.

    Formula: SR = ISS/Cc = I7/Cc
    Seed: Operational Amplifier, section IV (AC large-signal design: slew rate, its causes:
        dVo/dt = ISS/Cc).
    Names: the slide's ISS, the tail current, is bowgm's I7 (M7).
    Derive: Cc dvo/dt = I7 with the pair fully switched, integrated (dsolve) and
        differentiated.
    """
    args("slew_first", i7=i7, cc=cc)
    return i7 / cc


def derive_slew_out():
    """M5 cut off, n1 held at the rail: M8's I8 discharges CL and Cc in parallel,
    (CL + Cc) dvo/dt = -I8, solved for |dvo/dt|."""
    i8, cl, cc = symbols("i8 cl cc")
    t = sp.Symbol("t", real=True)
    v = sp.Function("v")
    vn1 = sp.Symbol("vn1")   # constant: n1 pulled to a rail while M5 is off
    kcl = sp.Eq(cl * v(t).diff(t) + cc * (v(t) - vn1).diff(t) + i8, 0)
    sol = sp.dsolve(kcl, v(t))
    return sp.simplify(-sol.rhs.diff(t))


SLEW_OUT_POINTS = [
    {"i8": 42e-6, "cl": 2e-12, "cc": 1.37e-12},
    {"i8": 10e-6, "cl": 5e-12, "cc": 2e-12},
    {"i8": 200e-6, "cl": 1e-12, "cc": 1e-12},
]


@formula(derive_slew_out, SLEW_OUT_POINTS)
def slew_out(i8, cl, cc):
    """Slew rate set by the output stage's sink current, in V/s.

    Formula: SR = I8/(CL + Cc)
    Seed: Operational Amplifier, section IV (slew rate) gives only ISS/Cc; the output-stage
        limit I8/(CL + Cc) is a textbook result beyond the lecture's text (architecture 5.2).
    Names: I8 is the current of bowgm's second-stage sink M8; CL the load (2 pF in the
        specification), Cc the Miller capacitor.
    Derive: KCL at out with M5 off and n1 at a fixed rail: CL and Cc in parallel discharged
        by I8, integrated (dsolve) and differentiated.
    """
    args("slew_out", i8=i8, cl=cl, cc=cc)
    return i8 / (cl + cc)


def derive_slew_limit():
    return sp.Min(derive_slew_first(), derive_slew_out())


@formula(derive_slew_limit, [
    {"i7": 10e-6, "i8": 42e-6, "cc": 1.37e-12, "cl": 2e-12},      # the first stage limits
    {"i7": 40e-6, "i8": 10e-6, "cc": 1e-12, "cl": 5e-12},          # the output stage limits
    {"i7": 20e-6, "i8": 80e-6, "cc": 2e-12, "cl": 6e-12},          # both equal, 10 V/us
])
def slew_limit(i7, i8, cc, cl):
    """Slew rate of the OTA, the lesser of slew_first and slew_out, in V/s.

    Formula: SR = min(I7/Cc, I8/(CL + Cc))
    Seed: Operational Amplifier, section IV (slew rate); the output-stage term as slew_out.
    Names: bowgm's I7 (tail M7), I8 (sink M8), Cc and the load CL.
    Derive: the minimum of the two derivations.
    """
    args("slew_limit", i7=i7, i8=i8, cc=cc, cl=cl)
    return min(slew_first(i7, cc), slew_out(i8, cl, cc))


def slew_limiter(i7, i8, cc, cl):
    """Name of the formula that sets slew_limit: 'slew_first' or 'slew_out' (the first on a tie)."""
    return "slew_first" if slew_first(i7, cc) <= slew_out(i8, cl, cc) else "slew_out"
