"""The sizing equations of the lectures, each a tested function re-derived with sympy
(architecture 5.2; design review DR-4, DR-5).

Seeds: *One- and Two-Transistor Amplifiers* (Analog IC Design, Polytech Montpellier) and
*Operational Amplifier* (course ELE6308, Polytechnique Montreal), cited by title and section.

One module per circuit: device (gm, Veff, gds), cs, cg, sf, pair (gain and CMIR), cmrr,
miller (poles, zero, Rz, GBW), slew, offset, noise. Each formula is a closed form in bowgm's
role names with a derive() that writes the lecture's nodal equations, or the device law,
in sympy and solves them. check(formula) compares the two at the formula's three fixed
points to 1e-9 relative; a disagreement raises CheckError naming the formula. The sizer
calls check() before a formula's first use in a process: a wrong closed form stops it there.

Role names: gm_in = gm1 = gm2 (the input pair), gm_out = gm5 (the second stage); M3, M4 the
mirror load, M7 the tail, M8 the second-stage sink (architecture 2.2). The Operational
Amplifier slides call the second stage's gm "gm2" and, on the CMRR slide, the tail "M5";
each docstring states its mapping. Units are SI: V, A, F, S, Ohm, K; poles, zeros and GBW
in rad/s (negative: left half plane), slew in V/s, noise in V^2/Hz.
"""
import math

import sympy as sp

# Imported in the order of the report: device relations first, then one stage after another.
from . import device, cs, cg, sf, pair, cmrr, miller, slew, offset, noise, comparator, integrator  # noqa: F401,I001 (they register)
from .cg import cg_gain, cg_rin, cg_rin_full
from .cmrr import cmrr_first_stage
from .comparator import bias_kick, cm_offset, dead_zone, first_stage_fall, second_stage_time, triode_fraction
from .integrator import integrator_slope, ramp_lag
from .core import FORMULAS
from .cs import cs_mirror_gain
from .device import gds_from_lambda, gm_from_veff, veff_from_gm_id, veff_square_law
from .miller import (gbw, miller_p1, miller_p2, miller_p2_approx, miller_p3_rz, miller_rz_s1, miller_rz_s2,
                     miller_rz_s3, miller_zero, miller_zero_rz)
from .noise import thermal_noise
from .offset import random_offset_sigma, zero_offset_ratio
from .pair import (InvertedRange, cmir, cmir_high, cmir_low, mirror_pole, mirror_zero, pair_gain, pair_gain_veff,
                   pair_zero)
from .sf import sf_gain, sf_rout
from .slew import slew_first, slew_limit, slew_limiter, slew_out

REL_TOL = 1e-9
_passed = set()


class CheckError(Exception):
    """A closed form and its derivation disagree, or the derivation cannot be evaluated.
    The message starts with the formula's name."""


def _name(formula):
    name = formula if isinstance(formula, str) else getattr(formula, "__name__", repr(formula))
    if name not in FORMULAS:
        raise CheckError(f"{name}: no such formula in bowgm.equations")
    return name


def compare(formula):
    """Evaluate closed form and derivation at the three fixed points.

    Returns a list of (point, closed, derived, rel); raises CheckError when the closed form
    or the derivation fails, or the derivation names a symbol the closed form does not take
    or does not give a real number.
    """
    name = _name(formula)
    f = FORMULAS[name]
    try:
        expr = sp.sympify(f.derive())
    except Exception as err:  # a derivation that breaks must stop the sizer too
        raise CheckError(f"{name}: derive() failed: {type(err).__name__}: {err}") from err
    extra = sorted(s.name for s in expr.free_symbols if s.name not in f.args)
    if extra:
        raise CheckError(f"{name}: derive() returns symbols the closed form does not take: {extra}")
    rows = []
    for point in f.points:
        try:
            closed = float(f.closed(**point))
        except Exception as err:  # a closed form that breaks at its own point stops the sizer too
            raise CheckError(f"{name}: closed form failed at {point}: {type(err).__name__}: {err}") from err
        subs = {s: sp.Float(point[s.name], 40) for s in expr.free_symbols}
        value = expr.evalf(40, subs=subs)
        if not value.is_real:
            raise CheckError(f"{name}: derive() is not a real number at {point}: {value}")
        derived = float(value)
        big = max(abs(closed), abs(derived))
        rel = 0.0 if big == 0 else abs(closed - derived) / big
        if not math.isfinite(closed) or not math.isfinite(derived):
            rel = math.inf
        rows.append((point, closed, derived, rel))
    return rows


def check(formula):
    """Stop unless the closed form and its derivation agree at three fixed points to 1e-9
    relative. formula is a name or the function. Checked once per process; a miss raises
    CheckError naming the formula, the point and both values."""
    name = _name(formula)
    if name in _passed:
        return
    for i, (point, closed, derived, rel) in enumerate(compare(name), 1):
        if not rel <= REL_TOL:
            raise CheckError(f"{name}: closed form and derive() disagree at point {i} {point}: "
                             f"closed = {closed:.12g}, derived = {derived:.12g}, "
                             f"relative difference {rel:.3g} > {REL_TOL:g}")
    _passed.add(name)


def check_all():
    """check() every registered formula; returns their names in registration order."""
    for name in FORMULAS:
        check(name)
    return list(FORMULAS)
