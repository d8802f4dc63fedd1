"""The agreement checks of bowgm.compare: a case just inside and just past each limit, in
both orders of the two figures, and garbled inputs and limits."""
import math

import pytest

from bowgm.compare import within_abs, within_db, within_rel


@pytest.mark.parametrize("a, b", [(62.0, 60.0), (60.0, 62.0)])
def test_db_just_inside(a, b):
    assert within_db(a, b, 2.0, "gain")[0]


@pytest.mark.parametrize("a, b", [(62.01, 60.0), (60.0, 62.01)])
def test_db_just_past(a, b):
    ok, text = within_db(a, b, 2.0, "gain")
    assert not ok and "gain" in text


@pytest.mark.parametrize("a", [1.299, 0.701])
def test_rel_just_inside(a):
    assert within_rel(a, 1.0, 0.3, "ugf")[0]


@pytest.mark.parametrize("a", [1.301, 0.699])
def test_rel_just_past(a):
    assert not within_rel(a, 1.0, 0.3, "ugf")[0]


def test_rel_is_against_the_reference():
    # 10% of the reference: 110 against 100 passes, 100 against 110 is 9.1% and passes,
    # 100 against 90 is 11.1% and fails.
    assert within_rel(110.0, 100.0, 0.1, "idd")[0]
    assert within_rel(100.0, 110.0, 0.1, "idd")[0]
    assert not within_rel(100.0, 90.0, 0.1, "idd")[0]


# within_abs as bowgm.views uses it: pm_deg within 5 deg, vpd_v within 0.050 V
@pytest.mark.parametrize("a, b, tol", [(65.0, 60.0, 5.0), (60.0, 65.0, 5.0), (0.049, 0.0, 0.050), (0.0, 0.049, 0.050)])
def test_abs_just_inside(a, b, tol):
    assert within_abs(a, b, tol, "pm_deg")[0]


@pytest.mark.parametrize("a, b, tol", [(65.01, 60.0, 5.0), (60.0, 65.01, 5.0), (0.051, 0.0, 0.050), (0.0, 0.051, 0.050)])
def test_abs_just_past(a, b, tol):
    ok, text = within_abs(a, b, tol, "pm_deg")
    assert not ok and "pm_deg" in text


@pytest.mark.parametrize("a, b", [(math.nan, 1.0), (1.0, math.nan), (1.0, math.inf), ("1.0", 1.0), (None, 1.0),
                                  (True, 1.0)])
def test_garbled_inputs_fail(a, b):
    with pytest.raises(ValueError):
        within_rel(a, b, 0.3, "ugf")
    with pytest.raises(ValueError):
        within_db(a, b, 2.0, "gain")
    with pytest.raises(ValueError, match="pm_deg"):
        within_abs(a, b, 5.0, "pm_deg")


@pytest.mark.parametrize("tol", [-0.1, math.nan, math.inf, "5", None])
def test_garbled_limit_fails(tol):
    """A negative, NaN, infinite or non-number limit is refused, not read as a miss (or a pass) of every pair."""
    for within in (within_abs, within_db, within_rel):
        with pytest.raises(ValueError, match="limit"):
            within(1.0, 1.0, tol, "fig")


def test_zero_reference_fails():
    with pytest.raises(ValueError):
        within_rel(1.0, 0.0, 0.3, "ugf")
