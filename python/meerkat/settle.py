"""Settling time of a transient record."""

import numpy as np

from .errors import MeasurementError


def settling_time(t, y, t0, band, final=None):
    """Time from t0 until y enters final +/- band for good (final defaults to the last sample)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasurementError(
            f"time and signal must be 1-D of equal length, at least 2, not {t.shape} and {y.shape}"
        )
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("record holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time must not run backwards")
    if not band > 0:
        raise MeasurementError(f"band must be positive, not {band}")
    if not t[0] <= t0 <= t[-1]:
        raise MeasurementError(f"t0 = {t0:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    final = y[-1] if final is None else float(final)

    outside = np.flatnonzero(np.abs(y - final) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == y.size - 1:
        raise MeasurementError(
            f"signal is still {y[-1] - final:+.3g} from {final:g} at the end of the record "
            f"(band {band:g})"
        )

    # crossing of the band edge on the side y left from
    edge = final + band if y[last] > final else final - band
    fraction = (y[last] - edge) / (y[last] - y[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(crossing - t0, 0.0))


def edges(t, y, fall):
    """The rising and the falling part of a record whose input falls at fall.

    The falling part starts at the last sample before fall, so fall lies inside it.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    split = int(np.searchsorted(t, fall))
    if not 1 <= split < t.size:
        raise MeasurementError(f"fall at {fall:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    return (t[:split], y[:split]), (t[split - 1:], y[split - 1:])
