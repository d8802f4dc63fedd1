"""The agreement checks of bowgm.compare: a case just inside and just past each limit, in
both orders of the two figures, and garbled inputs."""
import math

import pytest

from bowgm.compare import within_db, within_rel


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


@pytest.mark.parametrize("a, b", [(math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0), (None, 1.0)])
def test_garbled_inputs_fail(a, b):
    with pytest.raises(ValueError):
        within_rel(a, b, 0.3, "ugf")
    with pytest.raises(ValueError):
        within_db(a, b, 2.0, "gain")


def test_zero_reference_fails():
    with pytest.raises(ValueError):
        within_rel(1.0, 0.0, 0.3, "ugf")
