import math

import pytest

from meerkat.errors import MeasurementError
from meerkat.picks import worst_abs, worst_max, worst_min

MARGINS = {"tt": 62.0, "ss_hot": 55.5, "ss_cold": 58.0, "ff_hot": 71.0}
OFFSETS = {"tt": 1.5, "ss_hot": -4.0, "ff_hot": 3.0}


def both_orders(values):
    return [dict(values), dict(reversed(list(values.items())))]


@pytest.mark.parametrize("values", both_orders(MARGINS))
def test_min_and_max(values):
    assert worst_min(values) == ("ss_hot", 55.5)
    assert worst_max(values) == ("ff_hot", 71.0)


@pytest.mark.parametrize("values", both_orders(OFFSETS))
def test_abs_keeps_the_sign(values):
    assert worst_abs(values) == ("ss_hot", -4.0)


@pytest.mark.parametrize("values", both_orders({"tt": -1.0, "ff_hot": 2.5}))
def test_abs_with_a_positive_worst(values):
    assert worst_abs(values) == ("ff_hot", 2.5)


@pytest.mark.parametrize("pick", [worst_min, worst_max, worst_abs])
def test_empty_and_nan_raise(pick):
    with pytest.raises(MeasurementError):
        pick({})
    with pytest.raises(MeasurementError, match="ss_hot"):
        pick({"tt": 1.0, "ss_hot": math.nan})
