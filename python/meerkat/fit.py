"""Model parameters from the macro's own runs: loop fit, output transconductance, slew."""

import math

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasurementError
from .loop import dc_gain_db, unity_gain_frequency

LOOP_PARAMETERS = ("a0", "gbw", "fz", "fp", "f3", "fx", "fn", "q")

# the fit runs from the lowest swept frequency to this multiple of the crossing
FIT_SPAN = 2.0


def loop_model(freq, a0, gbw, f2, fz, fp, f3, fx, fn, q):
    """Loop gain of the model.

    A dominant pole, the doublet (fz, fp), the load pole f2 at OUT, and above the crossing a
    pole f3 with a zero fx and a pole pair (fn, q).
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wn = 2 * np.pi * fn
    dominant = a0 / (1 + s * a0 / (2 * np.pi * gbw))
    doublet = (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))
    lag = (1 + s / (2 * np.pi * fx)) / (1 + s / (2 * np.pi * f3))
    pair = 1 / (1 + s / (wn * q) + (s / wn) ** 2)
    return dominant * doublet * lag * pair / (1 + s / (2 * np.pi * f2))


def fit_loop(freq, gain, f2):
    """Fit loop_model with its load pole at f2 to an AC sweep, up to FIT_SPAN times the crossing.

    Returns the other parameters with the fit's rms error in dB and degrees.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain holds zero, NaN or infinite values")
    if not f2 > 0:
        raise MeasurementError(f"load pole must be positive, not {f2:g} Hz")
    a0 = 10 ** (dc_gain_db(freq, gain) / 20)
    ugf = unity_gain_frequency(freq, gain)
    keep = freq <= FIT_SPAN * ugf
    if np.count_nonzero(keep) < 20:
        raise MeasurementError(f"only {np.count_nonzero(keep)} points below {FIT_SPAN:g} x the crossing")
    freq, gain = freq[keep], gain[keep]
    phase = np.unwrap(np.angle(gain))

    # starting point: integrator above the dominant pole
    middle = (freq > 1e3 * freq[0]) & (freq < ugf / 30)
    if np.count_nonzero(middle) < 3:
        raise MeasurementError("too few points between the dominant pole and the crossing")
    gbw = float(np.median(np.abs(gain[middle]) * freq[middle]))

    def residual(log_parameters):
        a0, gbw, fz, fp, f3, fx, fn, q = np.exp(log_parameters)
        model = loop_model(freq, a0, gbw, f2, fz, fp, f3, fx, fn, q)
        return np.concatenate([np.log(np.abs(model) / np.abs(gain)), np.unwrap(np.angle(model)) - phase])

    # Q stays between 0.2 and 5, so the pair never turns into an undamped ring
    lower = np.log([a0 / 10, gbw / 10, ugf / 300, ugf / 300, ugf / 3, ugf / 3, ugf, 0.2])
    upper = np.log([a0 * 10, gbw * 10, ugf * 3, ugf * 3, ugf * 1e4, ugf * 1e4, ugf * 1e3, 5])
    best = None
    for doublet in np.geomspace(ugf / 30, ugf, 5):
        for spacing in (0.97, 1.03):
            for q in (0.7, 1.5):
                start = np.log([a0, gbw, doublet, doublet * spacing, 3 * ugf, 20 * ugf, 7 * ugf, q])
                start = np.clip(start, lower + 1e-9, upper - 1e-9)
                result = least_squares(residual, start, bounds=(lower, upper), max_nfev=1000)
                if best is None or result.cost < best.cost:
                    best = result
    values = dict(zip(LOOP_PARAMETERS, (float(v) for v in np.exp(best.x))))
    values["f2"] = float(f2)

    error = residual(best.x)
    half = error.size // 2
    values["rms_db"] = float(20 / math.log(10) * np.sqrt(np.mean(error[:half] ** 2)))
    values["rms_deg"] = float(math.degrees(np.sqrt(np.mean(error[half:] ** 2))))
    return values


def output_transconductance(freq, zout, rload, cload, frequency):
    """Open-loop output conductance of the macro at one frequency, the load taken out (S).

    zout is OUT's voltage for a 1 A AC current into OUT with the loop open and the load on.
    """
    freq = np.asarray(freq, dtype=float)
    zout = np.asarray(zout, dtype=complex)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    if np.any(zout == 0) or not np.all(np.isfinite(zout)):
        raise MeasurementError("output impedance holds zero, NaN or infinite values")
    admittance = 1 / zout - 1 / rload - 2j * np.pi * freq * cload
    real = np.interp(math.log(frequency), np.log(freq), admittance.real)
    if not real > 0:
        raise MeasurementError(f"output conductance at {frequency:g} Hz is {real:g} S, not positive")
    return float(real)


def slew_rate(t, y, start, stop, low=0.3, high=0.7):
    """Slope of y between the low and high fractions of its move from start to stop (V/s).

    start and stop are the levels before and after the move; the slope's sign follows the move.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise MeasurementError(f"time and signal must be 1-D of equal length, not {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("record holds NaN or infinite values")
    move = stop - start
    if move == 0:
        raise MeasurementError("start and stop levels are equal")
    progress = (y - start) / move
    times = []
    for level in (low, high):
        above = np.flatnonzero(progress >= level)
        if above.size == 0 or above[0] == 0:
            raise MeasurementError(f"signal never passes {level:.0%} of its move from {start:g} to {stop:g}")
        index = int(above[0])
        fraction = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
        times.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
    if not times[1] > times[0]:
        raise MeasurementError("signal passes its high fraction before its low one")
    return float((high - low) * move / (times[1] - times[0]))


def follower_error(t, out, inp, t_step):
    """OUT's move less the input's move since the last sample before t_step, so offset drops out."""
    t = np.asarray(t, dtype=float)
    if not t[0] < t_step <= t[-1]:
        raise MeasurementError(f"step at {t_step:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    out = np.asarray(out, dtype=float)
    inp = np.asarray(inp, dtype=float)
    before = int(np.searchsorted(t, t_step)) - 1
    return (out - out[before]) - (inp - inp[before])
