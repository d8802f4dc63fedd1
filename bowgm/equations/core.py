"""Registry of the sizing equations and the argument rules they share (architecture 5.2).

A formula is a closed form (a Python function of floats in SI units, named in bowgm's role
names) registered with its derive(): a function that writes the small-signal nodal
equations, or the device law, in sympy, solves them and returns the result as a sympy
expression in symbols named as the closed form's arguments. bowgm.equations.check()
compares the two at the formula's three fixed points.
"""
import inspect
import math
from numbers import Real

import sympy as sp

# Boltzmann constant, J/K (exact in the SI since 2019).
K_B = 1.380649e-23
K_B_EXACT = sp.Rational("1.380649e-23")

# Every argument name a formula may take, with its unit. A formula whose argument is not
# listed here does not register, so the report never shows an argument without a unit.
UNITS = {
    "i_d": "A", "i7": "A", "i8": "A",
    "veff": "V", "veff1": "V", "veff3": "V", "veff7": "V",
    "vdd": "V", "vtn": "V", "vtp": "V",
    "cc": "F", "c1": "F", "c2": "F", "cl": "F", "c_d1": "F", "cdg1": "F",
    "gm1": "S", "gm_in": "S", "gm_out": "S", "gm3": "S",
    "gds1": "S", "gds2": "S", "gds4": "S", "gds7": "S",
    "r1": "Ohm", "r2": "Ohm", "rz": "Ohm",
    "lam": "1/V", "lambda_n": "1/V", "lambda_p": "1/V",
    "gm_id": "1/V", "mu_cox": "A/V^2", "w_over_l": "1", "wl7": "1", "wl8": "1",
    "temp_k": "K", "sigma_vt1": "V", "sigma_vt3": "V",
    "dvcm": "V", "gds_per_i": "1/V", "gm_id5": "1/V",
    "v_in": "V", "r_int": "Ohm", "c_int": "F", "ugf_hz": "Hz",
    "dv": "V", "slope": "V/s", "t": "s", "tau": "s", "y0": "V", "a1": "V/V",
    "vds": "V", "vdsat": "V", "v_out": "V", "cgd8": "F", "cgg8": "F", "veff8": "V", "c_nb": "F",
}
# Threshold voltages take any finite value (the lecture writes |Vtp| where it means the
# magnitude, and the functions take abs() there). Rz = 0 is the plain Miller capacitor;
# v_out = 0 is out at ground, where a rising edge starts.
SIGNED = {"vtn", "vtp"}
NON_NEGATIVE = {"rz", "v_out"}


class Formula:
    """One registered formula: closed form, derive(), three fixed points, argument names."""

    def __init__(self, closed, derive, points):
        self.name = closed.__name__
        self.closed = closed
        self.derive = derive
        self.points = points
        self.args = tuple(inspect.signature(closed).parameters)
        self.module = closed.__module__


FORMULAS = {}


def formula(derive, points):
    """Register the decorated closed form with its derive() and three fixed points."""
    def register(closed):
        f = Formula(closed, derive, tuple(points))
        if f.name in FORMULAS:
            raise RuntimeError(f"formula {f.name} registered twice")
        if len(f.points) != 3:
            raise RuntimeError(f"formula {f.name}: check() needs three fixed points, not {len(f.points)}")
        for arg in f.args:
            if arg not in UNITS:
                raise RuntimeError(f"formula {f.name}: argument {arg} has no unit in core.UNITS")
        for point in f.points:
            if set(point) != set(f.args):
                raise RuntimeError(f"formula {f.name}: a fixed point names {sorted(point)}, not {sorted(f.args)}")
        closed.derive = derive
        FORMULAS[f.name] = f
        return closed
    return register


def args(func, **values):
    """Refuse an argument that is not a finite number, or not positive where it must be.

    A negative or zero current, Veff, capacitance, conductance, resistance, lambda, W/L or
    temperature is an error that names the function and the argument.
    """
    for name, value in values.items():
        if type(value) is float and value > 0 and value < math.inf and name not in SIGNED:
            continue                                   # the common case, checked first for speed
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{func}: argument {name} must be a finite number, got {value!r}")
        if name in SIGNED:
            continue
        if name in NON_NEGATIVE:
            if value < 0:
                raise ValueError(f"{func}: argument {name} must be zero or positive, got {value!r}")
        elif not value > 0:
            raise ValueError(f"{func}: argument {name} must be positive, got {value!r}")


def symbols(names):
    """sympy symbols named as the closed form's arguments (positive unless signed)."""
    out = [sp.Symbol(n, real=True) if n in SIGNED else sp.Symbol(n, positive=True)
           for n in names.split()]
    return out[0] if len(out) == 1 else out


def leading_order(expr, small, order):
    """The leading term of expr when every symbol in `small` shrinks together.

    Each symbol x in small is replaced by eps x; expr * eps**order is then taken to the
    limit eps -> 0. This is how the lecture's 'gm >> gds' (or 'R1, R2 large') is applied to
    an exact nodal solution: the limit keeps exactly the terms the slide keeps.
    """
    eps = sp.Symbol("eps", positive=True)
    scaled = expr.subs({x: eps * x for x in small}, simultaneous=True)
    return sp.simplify(sp.limit(sp.simplify(scaled * eps ** order), eps, 0))
