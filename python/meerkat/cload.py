"""Post step of the cload testbench, the largest load that keeps 45 deg of phase margin."""

import argparse
import math
import os
import sys
from pathlib import Path

from .errors import MeasurementError
from .loop import phase_margin
from .post import COMMON_MODES, MODES, loop_gain, report

# bench/datasheet/cload.sp writes one file for each of these loads, named in pF
LOADS_PF = (20, 50, 100, 150, 200, 300, 500, 1000)
TARGET_DEG = 45.0


def worst_margins(folder, mode):
    """Phase margin at each load, worst over the common modes."""
    margins = {}
    for load in LOADS_PF:
        worst = None
        for place in COMMON_MODES:
            path = folder / f"cload_{mode}_{place}_{load}p.raw"
            freq, gain = loop_gain(path)
            try:
                margin = phase_margin(freq, gain)
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from None
            worst = margin if worst is None else min(worst, margin)
        margins[load] = worst
    return margins


def largest_load(margins, target=TARGET_DEG):
    """Load in pF where the margin first falls through target, interpolated in log load, and
    whether the margin still holds at the largest load, which is then the load given.

    The range counts up from the smallest load, so a margin that dips below target and
    recovers at a larger load ends the range at its first dip.
    """
    loads = sorted(margins)
    if margins[loads[0]] < target:
        raise MeasurementError(
            f"the phase margin is {margins[loads[0]]:.1f} deg already at {loads[0]:g} pF"
        )
    for below, above in zip(loads, loads[1:]):
        if margins[above] < target:
            fraction = (margins[below] - target) / (margins[below] - margins[above])
            low, high = math.log(below), math.log(above)
            return math.exp(low + fraction * (high - low)), False
    return float(loads[-1]), True


def cload_figures(folder):
    """Figures of the cload bench; one that can't be measured holds its MeasurementError."""
    figures = {}
    for mode in MODES:
        try:
            load, held = largest_load(worst_margins(folder, mode))
        except MeasurementError as error:
            figures[f"cmax_45_{mode}_pf"] = figures[f"cmax_45_{mode}_held"] = error
            continue
        figures[f"cmax_45_{mode}_pf"] = load
        figures[f"cmax_45_{mode}_held"] = int(held)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.cload", description=__doc__)
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    return report("meerkat.cload", cload_figures, Path(folder))


if __name__ == "__main__":
    sys.exit(main())
