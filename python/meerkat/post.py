"""Post steps of the loop and gm testbenches: figures from the AC raw files of one run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError, RawFileError
from .loop import dc_gain_db, gain_at, gain_margin_db, phase_margin, unity_gain_frequency
from .picks import worst_max, worst_min
from .raw import read_raw

MODES = ("fast", "slow")
COMMON_MODES = ("low", "mid", "high")

# loop.sp also steps the follower through the tail's hand-over, every 0.025 VDD from 0.45 to
# 0.85 VDD (c450 is 0.45 VDD; 0.5 VDD is mid)
HANDOVER = tuple(f"c{step}" for step in range(450, 851, 25) if step != 500)
LOOP_PLACES = COMMON_MODES + HANDOVER

# gm.sp steps the common mode from 0 to vdd in this many equal steps
GM_STEPS = 20
GM_FREQUENCY_HZ = {"fast": 100e3, "slow": 10e3}

# Above the dominant pole and below the crossing the loop gain lags by about 90 deg.
# Further off, |T| at the probe frequency no longer scales with the input gm.
GM_PHASE_TOLERANCE_DEG = 20


def loop_gain(path):
    """Frequency and complex loop gain of one AC raw file."""
    data = read_raw(path)
    if not data.is_complex:
        raise RawFileError(path, f"plot {data.plotname!r} is not an AC sweep")
    if "loop_gain" not in data:
        raise RawFileError(path, f"has no loop_gain vector, only {', '.join(data.names)}")
    return data.scale.real, data["loop_gain"]


def measure(path, *functions):
    """Each function(freq, gain) on one raw file, with the file named in any error."""
    freq, gain = loop_gain(path)
    try:
        return [function(freq, gain) for function in functions]
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def loop_figures(folder):
    """Figures of the loop bench; one that can't be measured holds its MeasurementError."""
    results = {}
    for mode in MODES:
        for place in LOOP_PLACES:
            path = folder / f"loop_{mode}_{place}.raw"
            freq, gain = loop_gain(path)
            for function in (dc_gain_db, unity_gain_frequency, phase_margin, gain_margin_db):
                try:
                    results[mode, place, function] = function(freq, gain)
                except MeasurementError as error:
                    results[mode, place, function] = MeasurementError(f"{path}: {error}")

    def figure(mode, function, places, scale=1.0):
        values = {place: results[mode, place, function] for place in places}
        for value in values.values():
            if isinstance(value, MeasurementError):
                return value
        return worst_min(values)[1] * scale

    return {
        "gain_fast_db": figure("fast", dc_gain_db, ["mid"]),
        "gain_slow_db": figure("slow", dc_gain_db, ["mid"]),
        "ugf_fast_mhz": figure("fast", unity_gain_frequency, LOOP_PLACES, 1e-6),
        "pm_fast_deg": figure("fast", phase_margin, LOOP_PLACES),
        "pm_slow_deg": figure("slow", phase_margin, LOOP_PLACES),
        "gain_margin_fast_db": figure("fast", gain_margin_db, LOOP_PLACES),
        "gain_margin_slow_db": figure("slow", gain_margin_db, LOOP_PLACES),
    }


def gm_reading(freq, gain, frequency):
    """|T| at the probe frequency, which is gm / (2 pi f Cc) where one pole dominates."""
    value = gain_at(freq, gain, frequency)
    lag = math.degrees(np.angle(value))
    if abs(lag + 90) > GM_PHASE_TOLERANCE_DEG:
        raise MeasurementError(
            f"the loop gain phase at {frequency:g} Hz is {lag:.1f} deg, not near -90 deg, "
            "so |T| there does not follow the input gm"
        )
    if abs(value) <= 1:
        raise MeasurementError(f"|T| is {abs(value):.3g} at {frequency:g} Hz, past the crossing")
    return abs(value)


def gm_figures(folder):
    """Figures of the gm bench; one that can't be measured holds its MeasurementError."""
    figures = {}
    for mode in MODES:
        readings, crossings = {}, {}

        def reading(freq, gain):
            return gm_reading(freq, gain, GM_FREQUENCY_HZ[mode])

        try:
            for step in range(GM_STEPS + 1):
                path = folder / f"gm_{mode}_{step}.raw"
                readings[step], crossings[step] = measure(path, reading, unity_gain_frequency)
        except MeasurementError as error:
            figures[f"gm_dev_{mode}_pct"] = figures[f"ugf_min_{mode}_mhz"] = error
            continue
        highest, lowest = worst_max(readings)[1], worst_min(readings)[1]
        figures[f"gm_dev_{mode}_pct"] = 100 * (highest - lowest) / (highest + lowest)
        figures[f"ugf_min_{mode}_mhz"] = worst_min(crossings)[1] / 1e6
    order = ("gm_dev_fast_pct", "gm_dev_slow_pct", "ugf_min_fast_mhz", "ugf_min_slow_mhz")
    return {name: figures[name] for name in order}


BENCHES = {"loop": loop_figures, "gm": gm_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")

    return report(f"meerkat.post {args.bench}", BENCHES[args.bench], Path(folder))


def report(program, take_figures, folder):
    """Print the figures that take_figures(folder) gives; the exit status of a post step.

    A missing or garbled raw file voids the run. A figure that can't be measured on a good
    file is left out with its reason, so signoff reports that row as giving no value.
    """
    try:
        figures = take_figures(folder)
    except RawFileError as error:
        print(f"error: {program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, MeasurementError):
            print(f"{program}: {name} not measured: {value}", file=sys.stderr)
        elif not math.isfinite(value):
            print(f"error: {program}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        if not isinstance(value, MeasurementError):
            print(f"{name} = {value:.6g}")
    return 0


def report_whole(program, take_figures, folder, lines=()):
    """Print the figures that take_figures(folder) gives, after any text lines; the exit status.

    Unlike report, a figure that can't be taken voids the run. The datasheet benches use this,
    because they only print and a missing figure would go unnoticed.
    """
    try:
        figures = take_figures(folder)
    except (MeasurementError, RawFileError, OSError) as error:
        print(f"error: {program}: {error}", file=sys.stderr)
        return 1
    if isinstance(figures, tuple):
        figures, lines = figures
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {program}: {name} is {value}", file=sys.stderr)
            return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
