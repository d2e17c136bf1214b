import math

import numpy as np
import pytest

from meerkat.errors import MeasurementError
from meerkat.loop import dc_gain_db, gain_at, phase_margin, unity_gain_frequency

TWO_PI = 2 * math.pi

# A0, first pole and second pole (rad/s), for margins of about 90, 66 and 31 deg
LOOPS = [
    (3e3, TWO_PI * 1e3, TWO_PI * 5e8),
    (1e4, TWO_PI * 100, TWO_PI * 2e6),
    (1e4, TWO_PI * 100, TWO_PI * 3e5),
]


def two_pole(freq, a0, p1, p2):
    s = 1j * TWO_PI * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact_crossing(a0, p1, p2):
    # |T|^2 = 1 is a quadratic in w^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - a0**2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    return w / TWO_PI, margin


def sweep(start=1.0, stop=1e9, per_decade=20):
    points = round(math.log10(stop / start) * per_decade) + 1
    return np.logspace(math.log10(start), math.log10(stop), points)


@pytest.mark.parametrize("a0, p1, p2", LOOPS)
def test_two_pole_loop(a0, p1, p2):
    freq = sweep()
    gain = two_pole(freq, a0, p1, p2)
    ugf, margin = exact_crossing(a0, p1, p2)

    assert dc_gain_db(freq, gain) == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert unity_gain_frequency(freq, gain) == pytest.approx(ugf, rel=0.01)
    assert phase_margin(freq, gain) == pytest.approx(margin, abs=0.5)


def test_descending_sweep_gives_the_same_figures():
    freq = sweep()
    gain = two_pole(freq, *LOOPS[1])
    assert unity_gain_frequency(freq[::-1], gain[::-1]) == unity_gain_frequency(freq, gain)
    assert phase_margin(freq[::-1], gain[::-1]) == phase_margin(freq, gain)


def test_negative_margin_through_a_delay():
    # A delay leaves |T| alone and turns the phase past -180 deg before the crossing.
    a0, p1, p2 = LOOPS[1]
    delay = 400e-9
    freq = sweep(stop=1e8)
    gain = two_pole(freq, a0, p1, p2) * np.exp(-1j * TWO_PI * freq * delay)
    ugf, margin = exact_crossing(a0, p1, p2)
    expected = margin - math.degrees(TWO_PI * ugf * delay)
    assert expected < -30
    assert phase_margin(freq, gain) == pytest.approx(expected, abs=0.5)


def test_wrong_sign_convention_raises():
    freq = sweep()
    with pytest.raises(MeasurementError, match="positive at DC"):
        phase_margin(freq, -two_pole(freq, *LOOPS[1]))
    with pytest.raises(MeasurementError, match="positive at DC"):
        dc_gain_db(freq, -two_pole(freq, *LOOPS[1]))


def test_tolerances_catch_a_halved_frequency_and_a_flipped_phase():
    freq = sweep()
    gain = two_pole(freq, *LOOPS[1])
    ugf, margin = exact_crossing(*LOOPS[1])
    assert unity_gain_frequency(freq / 2, gain) != pytest.approx(ugf, rel=0.01)
    assert phase_margin(freq, np.conj(gain)) != pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("a0, stop", [(0.5, 1e9), (1e4, 1e3)])
def test_no_crossing_raises(a0, stop):
    freq = sweep(stop=stop)
    gain = two_pole(freq, a0, TWO_PI * 100, TWO_PI * 2e6)
    with pytest.raises(MeasurementError, match="does not fall through 1"):
        unity_gain_frequency(freq, gain)
    with pytest.raises(MeasurementError, match="does not fall through 1"):
        phase_margin(freq, gain)


def test_gain_at():
    freq = sweep()
    gain = two_pole(freq, *LOOPS[1])
    assert gain_at(freq, gain, freq[40]) == gain[40]

    f0 = 1.234e5
    exact = two_pole(f0, *LOOPS[1])
    value = gain_at(freq, gain, f0)
    assert abs(value) == pytest.approx(abs(exact), rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(math.degrees(np.angle(exact)), abs=0.1)

    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_at(freq, gain, 2e9)
