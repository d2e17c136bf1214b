"""Loop-gain figures from an AC sweep."""

import numpy as np

from .errors import MeasurementError


def dc_gain_db(freq, gain):
    """Magnitude of the loop gain at the lowest swept frequency, in dB, where T > 0 is negative feedback."""
    freq, gain = _sweep(freq, gain)
    _unwrapped_phase(freq, gain)
    magnitude = abs(gain[0])
    if magnitude == 0:
        raise MeasurementError(f"loop gain is zero at {freq[0]:g} Hz")
    return float(20 * np.log10(magnitude))


def unity_gain_frequency(freq, gain):
    """Frequency where |T| first falls through 1, interpolated in log-log."""
    freq, gain = _sweep(freq, gain)
    index, fraction = _crossing(freq, gain)
    return _log_interp(freq, index, fraction)


def phase_margin(freq, gain):
    """Worst phase margin over every 0 dB crossing of T, falling or rising (deg)."""
    return min(margin for _, margin in crossing_margins(freq, gain))


def crossing_margins(freq, gain):
    """Frequency and phase margin of each 0 dB crossing, in sweep order.

    The margin is 180 + phase of T at |T| = 1, wrapped into (-180, 180], with the phase
    unwrapped from 0 at DC where T > 0 is negative feedback.
    """
    freq, gain = _sweep(freq, gain)
    phase = _unwrapped_phase(freq, gain)
    crossings = []
    for index, fraction in _crossings(np.abs(gain), 1.0, log=True):
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((_log_interp(freq, index, fraction), _wrap(180 + crossing_phase)))
    if not crossings:
        raise MeasurementError(_no_crossing(freq, gain))
    return crossings


def gain_margin_db(freq, gain):
    """Worst gain margin, -20 log |T| where the phase of T passes -180 deg (mod 360), in dB.

    A sweep whose phase never reaches -180 deg has no gain margin to read, and fails.
    """
    freq, gain = _sweep(freq, gain)
    phase = _unwrapped_phase(freq, gain)
    with np.errstate(divide="ignore"):
        log_magnitude = np.log(np.abs(gain))
    margins = []
    # phase + 180 passes a multiple of 360 wherever T lies on the negative real axis
    turns = np.floor((phase + 180) / 360)
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        edge = 360 * max(turns[index], turns[index + 1]) - 180
        fraction = (edge - phase[index]) / (phase[index + 1] - phase[index])
        magnitude = log_magnitude[index] + fraction * (log_magnitude[index + 1] - log_magnitude[index])
        margins.append(float(-20 * magnitude / np.log(10)))
    if not margins:
        raise MeasurementError(
            f"the phase of T does not reach -180 deg between {freq[0]:g} and {freq[-1]:g} Hz"
        )
    return min(margins)


def gain_at(freq, gain, f0):
    """Complex loop gain at f0, interpolated in log f on log magnitude and phase."""
    freq, gain = _sweep(freq, gain)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(f"{f0:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")

    index = int(np.searchsorted(freq, f0))
    if freq[index] == f0:
        return complex(gain[index])

    low = index - 1
    fraction = np.log(f0 / freq[low]) / np.log(freq[index] / freq[low])
    with np.errstate(divide="ignore"):
        log_magnitude = np.log(np.abs(gain[low:index + 1]))
    phase = np.unwrap(np.angle(gain[low:index + 1]))
    magnitude = np.exp(log_magnitude[0] + fraction * (log_magnitude[1] - log_magnitude[0]))
    angle = phase[0] + fraction * (phase[1] - phase[0])
    return complex(magnitude * np.exp(1j * angle))


def _sweep(freq, gain):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    gain = np.asarray(gain).astype(complex)

    if freq.ndim != 1 or freq.shape != gain.shape:
        raise MeasurementError(
            f"frequency and gain must be 1-D of equal length, not {freq.shape} and {gain.shape}"
        )
    if freq.size < 2:
        raise MeasurementError("a sweep needs at least two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("sweep holds NaN or infinite values")
    if np.any(freq <= 0):
        raise MeasurementError("sweep frequencies must be positive")

    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    gain = gain[order]
    if np.any(np.diff(freq) == 0):
        raise MeasurementError("sweep holds the same frequency twice")
    return freq, gain


def _crossing(freq, gain):
    falls = [(index, fraction) for index, fraction in _crossings(np.abs(gain), 1.0, log=True)
             if abs(gain[index]) >= 1]
    if not falls:
        raise MeasurementError(_no_crossing(freq, gain, "fall"))
    return falls[0]


def _crossings(values, level, log=False):
    """Index and fraction of every place where values pass level, either way."""
    with np.errstate(divide="ignore"):
        values = np.log(values) if log else np.asarray(values, dtype=float)
        level = np.log(level) if log else level
    above = values >= level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        low, high = values[index], values[index + 1]
        found.append((int(index), float((level - low) / (high - low))))
    return found


def _no_crossing(freq, gain, how="pass"):
    magnitude = np.abs(gain)
    return (
        f"|T| does not {how} through 1 between {freq[0]:g} and {freq[-1]:g} Hz "
        f"(|T| runs from {magnitude[0]:.3g} to {magnitude[-1]:.3g})"
    )


def _wrap(degrees):
    return float(180 - (180 - degrees) % 360)


def _log_interp(freq, index, fraction):
    low, high = np.log(freq[index:index + 2])
    return float(np.exp(low + fraction * (high - low)))


def _unwrapped_phase(freq, gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A start near 180 deg means T was written with the other sign, and any margin
    # taken from it would be off by 180 deg, so we stop here instead.
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, but T must be "
            "positive at DC for negative feedback"
        )
    return phase
