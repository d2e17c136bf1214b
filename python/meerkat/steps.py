"""Post step of the datasheet's steps bench: the rebound of OUT after full-range follower steps."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .post import report_whole
from .raw import read_raw

MODES = ("fast", "slow")

# bench/datasheet/steps.sp runs both records with a 1 ns largest step, a fifteenth of the
# period of the 40 MHz ringing that a falling step showed in fast mode
MAX_STEP_S = 1e-9
FULL_RANGE_MIN_V = 1.0

# OUT must end each window this close to the input, so that the window holds its whole response.
SETTLED_V = 0.01

# The edge starts at the last sample within this share of the swing from the old level.
EDGE_TOLERANCE = 1e-3


def edge_windows(t, vin):
    """Index ranges (start, stop) of the rising and the falling step of a two-edge record.

    Each range runs from where the input leaves its old level to where the next edge
    starts, or to the end of the record; stop is inclusive.
    """
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if t.ndim != 1 or t.shape != vin.shape or t.size < 3:
        raise MeasurementError(f"time and input must be 1-D of equal length, not {t.shape} and {vin.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin))):
        raise MeasurementError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise from sample to sample")

    low, high = float(vin.min()), float(vin.max())
    swing = high - low
    if swing < FULL_RANGE_MIN_V:
        raise MeasurementError(f"the input swings by {swing:.3g} V, not a full-range step")
    above = vin > (low + high) / 2
    crossings = np.flatnonzero(above[1:] != above[:-1]) + 1
    directions = ["rise" if above[index] else "fall" for index in crossings]
    if directions != ["rise", "fall"]:
        raise MeasurementError(f"the input should rise once and then fall once, its edges are {directions or 'none'}")

    tolerance = EDGE_TOLERANCE * swing
    rise_start = int(np.flatnonzero(vin[:crossings[0]] <= low + tolerance)[-1])
    fall_start = int(np.flatnonzero(vin[:crossings[1]] >= high - tolerance)[-1])
    return {"rise": (rise_start, fall_start), "fall": (fall_start, t.size - 1)}


def rebound(out, rising):
    """Largest move of out against its step: below its running maximum for a rising step,
    above its running minimum for a falling one."""
    out = np.asarray(out, dtype=float)
    if rising:
        return float(np.max(np.maximum.accumulate(out) - out))
    return float(np.max(out - np.minimum.accumulate(out)))


def step_rebounds(t, vin, out, max_step=MAX_STEP_S):
    """Rebound of out after the rising and after the falling step, in V."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if out.shape != t.shape or not np.all(np.isfinite(out)):
        raise MeasurementError("the output must be finite and as long as the time")
    vin = np.asarray(vin, dtype=float)
    windows = edge_windows(t, vin)
    results = {}
    for direction, (start, stop) in windows.items():
        rising = direction == "rise"
        largest = float(np.max(np.diff(t[start:stop + 1])))
        if largest > max_step * (1 + 1e-6):
            raise MeasurementError(f"the {direction} window steps by up to {largest * 1e9:.3g} ns, "
                                   f"more than {max_step * 1e9:g} ns")
        error = out[stop] - vin[stop]
        if abs(error) > SETTLED_V:
            raise MeasurementError(f"OUT is {error:+.3g} V from the input at the end of the {direction} window")
        results[direction] = rebound(out[start:stop + 1], rising)
    return results


def step_figures(folder):
    figures = {}
    for mode in MODES:
        path = Path(folder) / f"full_{mode}.raw"
        data = read_raw(path)
        try:
            found = step_rebounds(data.scale.real, data["v(in)"].real, data["v(out)"].real)
        except (MeasurementError, KeyError) as error:
            raise MeasurementError(f"{path}: {error}") from None
        for direction in ("rise", "fall"):
            figures[f"rebound_{direction}_{mode}_mv"] = 1e3 * found[direction]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.steps", description=__doc__)
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")

    return report_whole("meerkat.steps", step_figures, folder)

if __name__ == "__main__":
    sys.exit(main())
