"""Agreement between a figure and its second computation (architecture 7).

Each function returns (ok, text); the text names both figures, so a miss says what it saw.
A figure or limit that is not a finite number, and a negative limit, raise ValueError.
"""
import math


def within_db(first, second, tol_db, what):
    """Two figures in dB agree within tol_db."""
    _finite(first, second, what)
    _tolerance(tol_db, what)
    diff = abs(first - second)
    return diff <= tol_db, f"{what}: {first:.4g} dB against {second:.4g} dB, {diff:.3g} dB apart (limit {tol_db} dB)"


def within_rel(first, reference, tol, what):
    """first lies within tol (a fraction) of reference; reference must be positive."""
    _finite(first, reference, what)
    _tolerance(tol, what)
    if reference <= 0:
        raise ValueError(f"{what}: reference {reference} is not positive")
    rel = abs(first - reference) / reference
    return rel <= tol, f"{what}: {first:.4g} against {reference:.4g}, {100 * rel:.3g}% apart (limit {100 * tol:.3g}%)"


def within_abs(first, second, tol, what):
    """Two figures agree within tol, in the figures' own unit."""
    _finite(first, second, what)
    _tolerance(tol, what)
    diff = abs(first - second)
    return diff <= tol, f"{what}: {first:.4g} against {second:.4g}, {diff:.3g} apart (limit {tol:g})"


def _finite(a, b, what):
    for v in (a, b):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ValueError(f"{what}: {v!r} is not a finite number")


def _tolerance(tol, what):
    # a negative or NaN limit fails every pair and an infinite one passes every pair, hiding the cause
    _finite(tol, tol, f"{what}: limit")
    if tol < 0:
        raise ValueError(f"{what}: limit {tol!r} is negative")
