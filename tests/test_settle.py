import math

import numpy as np
import pytest

from meerkat.errors import MeasurementError
from meerkat.settle import edges, settling_time

TAU = 1e-6
T0 = 2e-6


def step_response(stop=20e-6, points=20001):
    t = np.linspace(0, stop, points)
    y = np.where(t < T0, 0.0, 1 - np.exp(-(t - T0) / TAU))
    return t, y


def test_exponential_to_a_given_final():
    t, y = step_response()
    assert settling_time(t, y, T0, 1e-3, final=1.0) == pytest.approx(TAU * math.log(1e3), rel=1e-4)


def test_exponential_to_the_last_sample():
    t, y = step_response()
    expected = -TAU * math.log(1e-2 + math.exp(-(t[-1] - T0) / TAU))
    assert settling_time(t, y, T0, 1e-2) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("y", [[0, 1, 0.7, 1, 1.3, 1, 1], [0, 1, 1.3, 1, 0.7, 1, 1]])
def test_last_excursion_counts(y):
    t = np.arange(7.0)
    assert settling_time(t, y, 0.5, 0.1, final=1.0) == pytest.approx(4 + 2 / 3 - 0.5, rel=1e-12)


def test_settled_before_t0_gives_zero():
    t, y = step_response()
    assert settling_time(t, y, 15e-6, 1e-3, final=1.0) == 0.0


def test_unsettled_record_raises():
    t, y = step_response(stop=5e-6, points=5001)
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(t, y, T0, 1e-3, final=1.0)


@pytest.mark.parametrize("t0", [-1e-6, 25e-6])
def test_t0_outside_the_record_raises(t0):
    t, y = step_response()
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(t, y, t0, 1e-3)


def test_edges_keep_the_fall_inside_the_falling_part():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    (t_rise, y_rise), (t_fall, y_fall) = edges(t, y, 2.5)
    assert list(t_rise) == [0.0, 1.0, 2.0]
    assert list(t_fall) == [2.0, 3.0, 4.0] and list(y_fall) == [1.0, 0.0, 0.0]
    with pytest.raises(MeasurementError):
        edges(t, y, 9.0)
