import math

import pytest

from cirfloat.sizing.integrator import judge


def test_lower_limit_just_past_and_at():
    assert judge(41.0, 41.0, "min")
    assert not judge(math.nextafter(41.0, 0.0), 41.0, "min")


def test_upper_limit_just_past_and_at():
    assert judge(15.0, 15.0, "max")
    assert not judge(math.nextafter(15.0, 100.0), 15.0, "max")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails(value):
    assert not judge(value, 0.0, "min")
    assert not judge(value, 0.0, "max")


def test_unknown_sense_is_refused():
    with pytest.raises(ValueError, match="sense"):
        judge(1.0, 0.0, "least")
