import math

import numpy as np
import pytest

from meerkat.errors import MeasurementError
from meerkat.loop import crossing_margins, dc_gain_db, gain_at, gain_margin_db, phase_margin, unity_gain_frequency
from scipy.optimize import brentq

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
    with pytest.raises(MeasurementError, match="does not pass through 1"):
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


# A two-pole loop with a lightly damped resonance above the first crossing, so that |T|
# rises through 0 dB again near the resonance and falls once more above it, as the
# slow-mode loop did when its output stage drove the load near a rail.
RESONANT = (1e4, TWO_PI * 100, TWO_PI * 30e6)


def resonance(freq, peak_hz, damping_pole, damping_zero):
    s = 1j * TWO_PI * freq
    w = TWO_PI * peak_hz
    return (s * s + 2 * damping_zero * w * s + w * w) / (s * s + 2 * damping_pole * w * s + w * w)


def resonant_loop(freq, peak_hz=25e6, damping_pole=0.01, damping_zero=1.0):
    return two_pole(freq, *RESONANT) * resonance(freq, peak_hz, damping_pole, damping_zero)


def exact_margins(function, start=1.0, stop=1e9):
    """Every 0 dB crossing of a continuous loop gain, found by root search on a dense grid."""
    dense = np.logspace(math.log10(start), math.log10(stop), 20001)
    values = function(dense)
    phase = np.degrees(np.unwrap(np.angle(values)))
    level = np.log(np.abs(values))
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        f = brentq(lambda x: np.log(abs(function(np.array([x]))[0])), dense[index], dense[index + 1], xtol=1e-6)
        step = np.angle(function(np.array([f]))[0] / values[index], deg=True)
        margin = 180 + phase[index] + step
        found.append((f, 180 - (180 - margin) % 360))
    return found


def test_resonant_loop_is_judged_at_every_crossing():
    freq = sweep(per_decade=100)
    expected = exact_margins(resonant_loop)
    assert len(expected) == 3
    assert expected[2][1] < 0 < expected[0][1]

    measured = crossing_margins(freq, resonant_loop(freq))
    assert len(measured) == 3
    for (f, margin), (f_exact, margin_exact) in zip(measured, expected):
        assert f == pytest.approx(f_exact, rel=0.01)
        assert margin == pytest.approx(margin_exact, abs=2.0)
    assert phase_margin(freq, resonant_loop(freq)) == pytest.approx(expected[2][1], abs=2.0)
    # the unity-gain frequency stays the first fall through 0 dB
    assert unity_gain_frequency(freq, resonant_loop(freq)) == pytest.approx(expected[0][0], rel=0.01)


def notched_loop(freq):
    return two_pole(freq, *RESONANT) * resonance(freq, 200e3, 0.5, 0.02)


@pytest.mark.parametrize("loop, worst", [(resonant_loop, 2), (notched_loop, 0)])
def test_worst_crossing_in_either_place(loop, worst):
    # A resonance above the crossing makes the last crossing the worst; a notch below
    # it makes the first crossing the worst.
    freq = sweep(per_decade=100)
    margins = [margin for _, margin in exact_margins(loop)]
    assert len(margins) == 3 and len(set(round(m) for m in margins)) == 3
    assert margins.index(min(margins)) == worst
    assert phase_margin(freq, loop(freq)) == pytest.approx(min(margins), abs=2.0)
    assert phase_margin(freq[::-1], loop(freq)[::-1]) == pytest.approx(min(margins), abs=2.0)


# A0, poles (Hz), for gain margins of about 25 and 31 dB
THREE_POLE = [
    (1e4, (100.0, 3e6, 15e6)),
    (1e4, (100.0, 5e6, 30e6)),
]


def three_pole(freq, a0, poles):
    s = 1j * freq
    result = a0 * np.ones_like(s)
    for pole in poles:
        result = result / (1 + s / pole)
    return result


@pytest.mark.parametrize("a0, poles", THREE_POLE)
def test_gain_margin_of_three_poles(a0, poles):
    freq = sweep()
    phase = lambda f: sum(math.atan(f / pole) for pole in poles) - math.pi
    f180 = brentq(phase, poles[1] / 10, poles[2] * 100)
    expected = -20 * math.log10(abs(three_pole(np.array([f180]), a0, poles)[0]))
    assert 20 < expected < 35
    assert gain_margin_db(freq, three_pole(freq, a0, poles)) == pytest.approx(expected, abs=0.2)
    # a halved gain would read 6 dB more
    assert gain_margin_db(freq, three_pole(freq, a0 / 2, poles)) == pytest.approx(expected + 6.02, abs=0.2)


def shaped_loop(freq, bump_db):
    """|T| falls 20 dB a decade from 1e4 above 100 Hz; the phase dips past -180 deg near 1 MHz,
    comes back, and passes -180 deg for good near 30 MHz, where |T| carries a bump."""
    x = np.log10(freq)
    phase = -np.degrees(np.arctan(freq / 100)) - 150 * np.exp(-(((x - 6) / 0.5) ** 2)) - 200 / (1 + np.exp(-(x - 7.5) / 0.2))
    magnitude_db = 80 - 20 * np.maximum(x - 2, 0) + bump_db * np.exp(-(((x - 7.5) / 0.3) ** 2))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def shaped_crossings(bump_db):
    def phase(x):
        lag = math.degrees(math.atan(10**x / 100))
        return -lag - 150 * math.exp(-(((x - 6) / 0.5) ** 2)) - 200 / (1 + math.exp(-(x - 7.5) / 0.2)) + 180

    def margin(x):
        return -(80 - 20 * (x - 2) + bump_db * math.exp(-(((x - 7.5) / 0.3) ** 2)))

    places = [brentq(phase, 5.0, 6.0), brentq(phase, 6.0, 7.0), brentq(phase, 7.0, 9.0)]
    return [margin(x) for x in places]


@pytest.mark.parametrize("bump_db, worst", [(0.0, 0), (50.0, 2)])
def test_gain_margin_takes_the_worst_crossing(bump_db, worst):
    freq = sweep(per_decade=100)
    margins = shaped_crossings(bump_db)
    assert margins.index(min(margins)) == worst
    assert gain_margin_db(freq, shaped_loop(freq, bump_db)) == pytest.approx(min(margins), abs=0.3)
    assert gain_margin_db(freq[::-1], shaped_loop(freq, bump_db)[::-1]) == pytest.approx(min(margins), abs=0.3)


def test_gain_margin_needs_a_phase_crossing():
    freq = sweep()
    with pytest.raises(MeasurementError, match="does not reach -180"):
        gain_margin_db(freq, two_pole(freq, *LOOPS[1]))
