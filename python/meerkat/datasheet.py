"""Writes doc/datasheet.md and its plots from the last sign-off, datasheet and long-record runs."""

import argparse
import csv
import functools
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .errors import MeasurementError, RawFileError
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODES = ("fast", "slow")
SIGNOFF_RUN = "meerkat"
LOGS = ("run.log", "post.log", "command.log")

# figure lines of ngspice's print and meas, and of the post steps
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# a figure's node, as a deck echoes it: "drift_mv is from vcp"
NODE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) is from (\S+)\s*$")

# the second line of a run's cells.spice when signoff simulated the extraction
EXTRACTED = re.compile(r"^\*\s*meerkat_opamp, extracted by Magic\s*$")

SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<index>\d+)$")

RUNS = [
    ["sign-off", "`make signoff`: signoff run of signoff/meerkat.toml and signoff/meerkat_core.toml",
     "build/signoff/meerkat/spec/BENCH/CORNER"],
    ["datasheet", "`make datasheet`: signoff sim of signoff/extra/datasheet.toml, one bench at a time",
     "build/signoff/datasheet.sim.BENCH/spec/BENCH/CORNER"],
    ["long record", "`make long-record`: the Verilog-A model alone", "build/long_record/long_record.json"],
]

# wakeup bench of the sign-off
BIAS_NODES = ("vbpt", "vsw", "vbps", "vbns", "vbpa", "vcp", "vcn", "vabp", "vabn")
GATE_NODES = ("vabp", "vabn", "vcp", "vcn")

# pulses bench, and EN high and low before the last rise in ns, as the text gives them
WAKE_CASES = {
    "clean": "clean wake-up",
    "train": "wake-up after a 300 ns pulse and 50 ns off",
    "rewake": "re-wake after 4 us on and 50 ns off",
}
EN_TIMES_NS = {"train": (300, 50), "rewake": (4000, 50)}
EN_TIME_TOLERANCE = 0.02

# noise bench post step
NOISE_LINE = re.compile(r"^largest contributors at (\S+)Hz, (\w+) mode: (.*)$")
NOISE_ENTRY = re.compile(r"^(\S+) (.*\S) ([-+]?\d+(?:\.\d+)?) %$")
NOISE_FREQUENCIES = ("1k", "100k")
ORDINALS = ("Largest", "Second largest", "Third largest")

# offsetcm bench, follower input levels
COMMON_MODES = {"low": "0.3 V", "mid": "VDD/2", "high": "VDD - 0.3 V"}


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing or unreadable."""


def figures_in(lines):
    """Every 'name = number' of some log lines; the last value printed under a name counts."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def figures_of(log):
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    return figures_in(log.read_text(errors="replace").splitlines())


def datasheet_run(bench):
    return f"datasheet.sim.{bench}"


def run_label(run, bench):
    if run == SIGNOFF_RUN:
        return f"sign-off, {bench}"
    if run == datasheet_run(bench):
        return f"datasheet, {bench}"
    raise DatasheetError(f"{run} is neither the sign-off nor a datasheet run of {bench}")


def run_folder(run, bench, where):
    """The folder of one corner or sample of a bench. A datasheet run must have simulated the
    extraction, because signoff sim can also run the schematic."""
    folder = SIGNOFF / run / "spec" / bench / where
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run make signoff and make datasheet first")
    if run != SIGNOFF_RUN:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells} is missing, so the netlist of the run is unknown")
        head = cells.read_text(errors="replace").splitlines()[:5]
        if not any(EXTRACTED.match(line) for line in head):
            raise DatasheetError(f"{folder} simulated the schematic: run make datasheet-runs on the extracted core")
    return folder


@functools.lru_cache(maxsize=None)
def bench_lines(run, bench, where):
    folder = run_folder(run, bench, where)
    lines = []
    for name in LOGS:
        if (folder / name).is_file():
            lines += (folder / name).read_text(errors="replace").splitlines()
    return tuple(lines)


@functools.lru_cache(maxsize=None)
def bench_figures(run, bench, where):
    return figures_in(bench_lines(run, bench, where))


def forget_runs():
    bench_lines.cache_clear()
    bench_figures.cache_clear()


def figure(run, bench, where, name):
    found = bench_figures(run, bench, where)
    if name not in found:
        raise DatasheetError(f"{run}/{bench}/{where} printed no {name}")
    return found[name]


def node_of(run, bench, where, name, nodes):
    """The node that a deck names for a figure, one of nodes."""
    named = [match.group(2).lower() for match in map(NODE.match, bench_lines(run, bench, where))
             if match and match.group(1).lower() == name]
    if not named:
        raise DatasheetError(f"{run}/{bench}/{where} names no node for {name}")
    if named[-1] not in nodes:
        raise DatasheetError(f"{run}/{bench}/{where} gives {name} from {named[-1]}, which is none of {', '.join(nodes)}")
    return named[-1]


def rows_of(run):
    path = SIGNOFF / run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def limits():
    """Rows of the specification in the order of the limits file."""
    data = tomllib.loads((ROOT / "signoff" / "meerkat.limits.toml").read_text())
    return data.get("spec", [])


def run_name():
    """The checkout that the runs came from, as git names it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the checkout: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")


def verdict(run):
    """The run's verdict, once every source file that it read still matches this checkout."""
    path = SIGNOFF / run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    report = json.loads(path.read_text())
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        source = ROOT / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} changed since the last run of {run}: run make signoff again")
    if "verdict" not in report:
        raise DatasheetError(f"{path} holds no verdict")
    return "SIGNOFF " + report["verdict"]


def number(value, digits=3):
    if isinstance(value, str):
        return value
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# plots

def plotting():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100})
    return plt


def save(figure_handle, name):
    path = DOC / name
    figure_handle.tight_layout()
    figure_handle.savefig(path, metadata={"Software": None})
    return name


def plot_open_loop(plt):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for mode in MODES:
        data = read_raw(SIGNOFF / SIGNOFF_RUN / "spec" / "loop" / "tt" / f"loop_{mode}_mid.raw")
        freq, gain = data.scale.real, data["loop_gain"]
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), label=f"{mode} mode")
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=f"{mode} mode")
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-60, 120)
    bottom.set_ylim(-360, 10)
    top.legend()
    top.set_title("Follower loop gain at VDD/2, 20 pF and 10 kOhm, tt (extracted)")
    return save(fig, "open_loop.png")


def step_trace(path, t_step):
    data = read_raw(path)
    t = data.scale.real
    return (t - t_step) * 1e9, data["v(out)"].real, data["v(in)"].real


def plot_small_step(plt):
    fig, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    for axis, mode, span in zip(axes, MODES, (400, 4000)):
        folder = run_folder(datasheet_run("steps"), "steps", "tt")
        t, out, inp = step_trace(folder / f"step_{mode}.raw", 200e-9)
        keep = (t > -20) & (t < span)
        base = inp[np.searchsorted(t, 0) - 1]
        axis.plot(t[keep], (inp[keep] - base) * 1e3, color="grey", linewidth=0.8, label="input")
        axis.plot(t[keep], (out[keep] - base) * 1e3, label="OUT")
        axis.set_xlabel("time after the step (ns)")
        axis.set_title(f"{mode} mode")
    axes[0].set_ylabel("move from before the step (mV)")
    axes[0].legend()
    fig.suptitle("10 mV follower step, 20 pF and 10 kOhm, tt (extracted)")
    return save(fig, "step_small.png")


def plot_large_step(plt):
    fig, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    folder = SIGNOFF / SIGNOFF_RUN / "spec" / "model" / "tt"
    for axis, mode, rise in zip(axes, MODES, (200e-9, 0.5e-6)):
        for source, style in (("macro", "-"), ("model", "--")):
            data = read_raw(folder / source / f"slew_{mode}.raw")
            t = (data.scale.real - rise) * 1e6
            label = "extracted" if source == "macro" else "model"
            axis.plot(t, data["v(out)"].real, style, label=label)
        axis.set_xlabel("time after the rising step (us)")
        axis.set_title(f"{mode} mode")
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend()
    fig.suptitle("1.5 V follower steps up and down, 20 pF and 10 kOhm, tt")
    return save(fig, "step_large.png")


def plot_swing(plt):
    fig, axis = plt.subplots(figsize=(5.5, 3.0))
    folder = run_folder(datasheet_run("swingload"), "swingload", "tt")
    vdd = 3.3
    for mode in MODES:
        high = read_raw(folder / f"swing_{mode}_high.raw")
        low = read_raw(folder / f"swing_{mode}_low.raw")
        line, = axis.plot(high.scale.real * 1e3, (vdd - high["v(out)"].real) * 1e3, label=f"{mode}, VDD - OUT high")
        axis.plot(-low.scale.real * 1e3, low["v(out)"].real * 1e3, "--", color=line.get_color(),
                  label=f"{mode}, OUT low - VSS")
    axis.set_xlabel("load current, sourced or sunk (mA)")
    axis.set_ylabel("headroom (mV)")
    axis.legend()
    axis.set_title("Output swing against load current, tt (extracted)")
    return save(fig, "swing_load.png")


def plot_offset(plt, samples):
    fig, axis = plt.subplots(figsize=(5.5, 2.8))
    bins = np.linspace(-6, 6, 49)
    for mode in MODES:
        axis.hist(samples[mode], bins=bins, alpha=0.6, label=f"{mode} mode")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend()
    axis.set_title(f"Offset of {len(samples['fast'])} mismatch samples, tt (extracted)")
    return save(fig, "offset_histogram.png")


def plot_long_record(plt, record):
    fig, axes = plt.subplots(1, 2, figsize=(6.5, 2.8))
    loads = record["loads_pf"]
    for axis, mode in zip(axes, MODES):
        for corner, style in zip(record["corners"], ("-", "--")):
            for swing in record["steps_v"]:
                values = []
                for load in loads:
                    times = record["settling_s"][f"{corner}/{mode}_{swing:g}v_{load}p"]
                    values.append(max(times) * 1e6 if all(isinstance(t, float) for t in times) else np.nan)
                axis.plot(loads, values, style, marker="o", markersize=3, label=f"{corner}, {swing:g} V")
        axis.set_xlabel("load capacitance (pF)")
        axis.set_title(f"{mode} mode")
    axes[0].set_ylabel("0.1 % settling (us)")
    axes[0].legend(fontsize=6, ncol=2, loc="upper left")
    fig.suptitle("Large-step settling against load (model)")
    return save(fig, "long_record.png")


# the document

def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.datasheet", description=__doc__)
    parser.parse_args(argv)
    try:
        text = build()
    except (DatasheetError, MeasurementError, RawFileError, OSError, KeyError, ValueError) as error:
        print(f"error: meerkat.datasheet: {error}", file=sys.stderr)
        return 1
    (DOC / "datasheet.md").write_text(text)
    print("wrote doc/datasheet.md")
    return 0


def per_corner(run, bench, name, scale=1.0, digits=3):
    return [number(figure(run, bench, corner, name) * scale, digits) for corner in CORNERS]


def figure_row(label, unit, run, bench, name, scale=1.0, digits=3):
    return [label, unit] + per_corner(run, bench, name, scale, digits) + ["extracted", run_label(run, bench)]


def rejection_rows():
    """CMRR, then PSRR from VDD and from VSS side by side, at 1 kHz and 100 kHz in both modes."""
    run = datasheet_run("rejection")
    rows = []
    for mode in MODES:
        for frequency in ("1k", "100k"):
            rows.append(figure_row(f"CMRR at {frequency}Hz, {mode} mode", "dB", run, "rejection",
                                   f"cmrr_{frequency}_{mode}_db"))
    for mode in MODES:
        for frequency in ("1k", "100k"):
            for name, label in (("psrr", "PSRR from VDD"), ("psrrn", "PSRR from VSS")):
                rows.append(figure_row(f"{label} at {frequency}Hz, {mode} mode", "dB", run, "rejection",
                                       f"{name}_{frequency}_{mode}_db"))
    return rows


def rebound_rows():
    run = datasheet_run("steps")
    rows = []
    for mode in MODES:
        for direction, word in (("rise", "rising"), ("fall", "falling")):
            rows.append(figure_row(f"Largest move against the step's direction, full-range step {word}, {mode} mode",
                                   "mV", run, "steps", f"rebound_{direction}_{mode}_mv"))
    return rows


def parenthesized(text):
    """The last group in parentheses of text, which may hold nothing else but spaces."""
    depth, start, groups, outside = 0, 0, [], ""
    for index, char in enumerate(text):
        if char == "(":
            if depth == 0:
                start = index + 1
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                break
            if depth == 0:
                groups.append(text[start:index])
        elif depth == 0:
            outside += char
    if depth != 0 or not groups or not groups[-1].strip() or outside.strip():
        raise DatasheetError(f"no device in parentheses in {text!r}")
    return groups[-1]


def noise_contributors(corner, frequency, mode):
    """The contributors that the noise post step names, as [(share in %, device)], largest first.

    The post step prints each one as 'path (device) share %', and the share again as a figure
    named after the path; both must agree.
    """
    run, bench = datasheet_run("noise"), "noise"
    where = f"{run}/{bench}/{corner}"
    lines = [match for match in (NOISE_LINE.match(line.strip()) for line in bench_lines(run, bench, corner))
             if match and match.group(1) == frequency and match.group(2) == mode]
    if not lines:
        raise DatasheetError(f"{where} names no noise contributors at {frequency}Hz in {mode} mode")
    entries = lines[-1].group(3).split(", ")
    if len(entries) != len(ORDINALS):
        raise DatasheetError(f"{where} names {len(entries)} noise contributors at {frequency}Hz in {mode} mode, "
                             f"not {len(ORDINALS)}")
    found = []
    for entry in entries:
        match = NOISE_ENTRY.match(entry)
        if not match:
            raise DatasheetError(f"{where}: cannot read the noise contributor {entry!r}")
        path, described, printed = match.groups()
        try:
            device = parenthesized(described)
        except DatasheetError as error:
            raise DatasheetError(f"{where}: {error}") from None
        name = f"share_{frequency}_{mode}_{path.replace('.', '_').replace('+', '_')}_pct".lower()
        share = figure(run, bench, corner, name)
        if abs(share - float(printed)) > 0.051:
            raise DatasheetError(f"{where} gives {device} {printed} % but {name} = {share:g}")
        found.append((share, device))
    return sorted(found, key=lambda item: -item[0])


def noise_rows():
    """Input noise density at 1 kHz and 100 kHz in both modes, each with its largest contributors."""
    run = datasheet_run("noise")
    rows = []
    for mode in MODES:
        for frequency in NOISE_FREQUENCIES:
            rows.append(figure_row(f"Input noise at {frequency}Hz, {mode} mode (.noise estimate)", "nV/rtHz",
                                   run, "noise", f"noise_{frequency}_{mode}_nv"))
            ranked = [noise_contributors(corner, frequency, mode) for corner in CORNERS]
            for place, ordinal in enumerate(ORDINALS):
                cells = [f"{number(found[place][0])} ({found[place][1]})" for found in ranked]
                rows.append([f"{ordinal} contributor at {frequency}Hz, {mode} mode, share of the noise power", "%"]
                            + cells + ["extracted", run_label(run, "noise")])
    return rows


def pulses_rows():
    """Wake-up after the last EN rise of each case of the pulses bench, in both modes."""
    run, bench = datasheet_run("pulses"), "pulses"

    # The text gives the EN times, so each run must have held them.
    for corner in CORNERS:
        for mode in MODES:
            for case, times in EN_TIMES_NS.items():
                for level, wanted in zip(("high", "low"), times):
                    name = f"{case}_{level}_{mode}_ns"
                    held = figure(run, bench, corner, name)
                    if abs(held / wanted - 1) > EN_TIME_TOLERANCE:
                        raise DatasheetError(f"{run}/{bench}/{corner} held EN {level} for {held:g} ns ({name}), "
                                             f"not {wanted} ns")

    rows = []
    for mode in MODES:
        for case, words in WAKE_CASES.items():
            rows.append(figure_row(f"Largest OUT error, {words}, {mode} mode", "mV", run, bench,
                                   f"dip_{case}_{mode}_mv"))
            rows.append(figure_row(f"Peak supply current, {words}, {mode} mode", "uA", run, bench,
                                   f"peak_supply_{case}_{mode}_ua"))
            rows.append(figure_row(f"Wake time to within 1 mV, {words}, {mode} mode", "us", run, bench,
                                   f"wake_{case}_{mode}_us"))
    return rows


def largest_gate_move(corner):
    """drift_mv with the node that the deck names for it, once it is the largest of the four moves."""
    run, bench = SIGNOFF_RUN, "wakeup"
    value = figure(run, bench, corner, "drift_mv")
    node = node_of(run, bench, corner, "drift_mv", GATE_NODES)
    moves = {name: figure(run, bench, corner, f"drift_{name}_mv") for name in GATE_NODES}
    if not math.isclose(moves[node], value, rel_tol=1e-6) or max(moves.values()) > value * (1 + 1e-6):
        raise DatasheetError(f"{run}/{bench}/{corner} gives drift_mv = {value:g} from {node}, but the moves are "
                             + ", ".join(f"{name} {move:g}" for name, move in moves.items()))
    return f"{number(value)} ({node.upper()})"


def bias_rows():
    """Settling and late drift of the bias nodes after EN, from the wakeup bench of the sign-off."""
    run, bench = SIGNOFF_RUN, "wakeup"
    source = ["extracted", run_label(run, bench)]
    rows = [figure_row(f"Time until {node.upper()} stays within 5 mV of its final value", "ns", run, bench,
                       f"settle_{node}_ns") for node in BIAS_NODES]
    spread = []
    for corner in CORNERS:
        node = node_of(run, bench, corner, "tail_mv", BIAS_NODES)
        spread.append(f"{number(figure(run, bench, corner, 'tail_mv'))} ({node.upper()})")
    rows.append(["Largest spread of a bias node over the last 10 us", "mV"] + spread + source)
    rows += [figure_row(f"Largest move of {node.upper()} from 1.5 us after EN", "mV", run, bench, f"drift_{node}_mv")
             for node in GATE_NODES]
    rows.append(["Largest move of VABP, VABN, VCP and VCN from 1.5 us after EN", "mV"]
                + [largest_gate_move(corner) for corner in CORNERS] + source)
    return rows


def mismatch_samples(run, bench, names, corner="tt"):
    """Each named figure over the mismatch samples of a run, in the order of the samples."""
    root = SIGNOFF / run / "spec" / bench
    if not root.is_dir():
        raise DatasheetError(f"{root} is missing: run make signoff and make datasheet first")
    folders = {}
    for folder in root.iterdir():
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        if not match or match.group("corner") != corner:
            raise DatasheetError(f"{folder} is no mismatch sample at {corner}")
        folders[int(match.group("index"))] = folder.name
    if len(folders) < 2:
        raise DatasheetError(f"{root} holds {len(folders)} mismatch samples, too few for a spread")
    missing = sorted(set(range(1, max(folders) + 1)) - set(folders))
    if missing:
        raise DatasheetError(f"{root} lacks samples {', '.join(str(index) for index in missing)}")
    return {name: [figure(run, bench, folders[index], name) for index in sorted(folders)] for name in names}


def offset_rows():
    """Mean and three sigma of the offset at three common modes, and the number of samples."""
    run, bench = datasheet_run("offsetcm"), "offsetcm"
    names = [f"offset_{level}_{mode}_mv" for mode in MODES for level in COMMON_MODES]
    values = mismatch_samples(run, bench, names)
    rows = []
    for mode in MODES:
        for level, words in COMMON_MODES.items():
            found = np.array(values[f"offset_{level}_{mode}_mv"])
            rows.append([f"Input offset with the input at {words}, {mode} mode", "mV", f"{np.mean(found):+.2f}",
                         f"{3 * np.std(found, ddof=1):.2f}", "extracted", run_label(run, bench)])
    return rows, len(values[names[0]])


def limit_of(row, key):
    for spec in limits():
        if spec.get("name") == row and key in spec:
            return spec[key]
    raise DatasheetError(f"signoff/meerkat.limits.toml gives row {row} no {key}")


def bound_text(spec):
    return " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)


def pending_rows():
    """Names of the specification's rows that signoff/pending holds open."""
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    prefix = SIGNOFF_RUN + ":spec:"
    keys = (line.split(maxsplit=1)[0] for line in path.read_text().splitlines() if line.strip())
    return {key[len(prefix):] for key in keys if key.startswith(prefix)}


def spec_lines(rows, specs, pending):
    """Specification rows at every corner, in the order of the limits file.

    A row that the runs did not measure is printed as pending when signoff/pending holds it open,
    and fails otherwise.
    """
    by_row = {}
    for row in rows:
        by_row.setdefault(row["row"], []).append(row)
    lines = []
    for spec in specs:
        name = spec["name"]
        found = by_row.get(name)
        if not found and name in pending:
            lines.append([spec.get("about", name), f"{bound_text(spec)} {spec.get('unit', '')}"]
                         + ["not measured"] * len(CORNERS) + ["pending"])
            continue
        if not found:
            raise DatasheetError(f"row {name} is not in the values of the last runs")
        values = {item["where"]: float(item["value"]) for item in found}
        bound = bound_text(spec)
        cells = []
        for corner in CORNERS:
            # mismatch rows are judged on their statistic, named after the corner
            matches = [where for where in values if where == corner or where.startswith(corner + ",")]
            cells.append(", ".join(number(values[where]) + ("" if where == corner else f" ({where.split(', ', 1)[1]})")
                                   for where in matches))
        others = [where for where in values if where.split(",")[0] not in CORNERS]
        note = ", ".join(f"{where} {number(values[where])}" for where in others)
        judged = list(values.values())
        if "min" in spec and "max" in spec:
            worst = max(judged, key=abs)
        elif "min" in spec:
            worst = min(judged)
        else:
            worst = max(judged)
        met = ("min" not in spec or worst >= spec["min"]) and ("max" not in spec or worst <= spec["max"])
        status = "met" if met else ("missed (stretch)" if spec.get("stretch") else "missed")
        lines.append([spec.get("about", name) + (f" ({note})" if note else ""), f"{bound} {spec.get('unit', '')}"]
                     + cells + [status])
    return lines


def build():
    checkout = run_name()
    plt = plotting()
    record = json.loads((ROOT / "build" / "long_record" / "long_record.json").read_text())
    spec_rows = spec_lines(rows_of(SIGNOFF_RUN) + rows_of("meerkat_core"), limits(), pending_rows())

    # figures that no row gates, per corner
    model = SIGNOFF_RUN
    extra = [figure_row("Unity-gain frequency, slow mode", "MHz", model, "model", "ugf_slow_mhz")]
    for mode in MODES:
        extra.append(figure_row(f"Gain margin, {mode} mode, worst over the loop bench's common modes", "dB", SIGNOFF_RUN, "loop",
                                f"gain_margin_{mode}_db"))
    for mode in MODES:
        extra.append(figure_row(f"Slew rate rising, {mode} mode", "V/us", model, "model", f"slew_up_{mode}_v_per_us"))
        extra.append(figure_row(f"Slew rate falling, {mode} mode", "V/us", model, "model", f"slew_down_{mode}_v_per_us"))
    extra += rebound_rows()
    extra.append(figure_row("0.1 % settling, 10 mV step, fast mode, 20 pF", "ns", model, "model", "settle_macro_ns"))
    extra.append(figure_row("0.1 % settling, 10 mV step, fast mode, 100 pF", "ns", model, "model", "settle_macro_100p_ns"))
    for mode in MODES:
        extra.append(figure_row(f"0.1 % settling, 1.5 V step, {mode} mode, 20 pF", "us", model, "model",
                                f"large_settle_macro_{mode}_us"))
    supply = datasheet_run("supply")
    for mode in MODES:
        extra.append(figure_row(f"Quiescent current, {mode} mode", "uA", supply, "supply", f"iq_{mode}_ua"))
    extra.append(figure_row("Power-down current", "nA", supply, "supply", "ipd_na"))
    for mode in MODES:
        extra.append(figure_row(f"Largest load for 45 deg phase margin, {mode} mode", "pF", datasheet_run("cload"),
                                "cload", f"cmax_45_{mode}_pf"))
    extra += noise_rows()
    extra += rejection_rows()

    kick = datasheet_run("kick")
    kick_rows = [
        figure_row("Largest OUT error after MODE falls (to slow)", "mV", kick, "kick", "kick_to_slow_mv"),
        figure_row("Time until OUT stays within 1 mV, to slow", "us", kick, "kick", "recover_to_slow_us"),
        figure_row("Largest OUT error after MODE rises (to fast)", "mV", kick, "kick", "kick_to_fast_mv"),
        figure_row("Time until OUT stays within 1 mV, to fast", "us", kick, "kick", "recover_to_fast_us"),
    ]
    wake_rows = bias_rows()
    pulse_rows = pulses_rows()

    # offset, of the sign-off's samples and at three common modes
    found = mismatch_samples(SIGNOFF_RUN, "offset", [f"offset_{mode}_mv" for mode in MODES])
    samples = {mode: found[f"offset_{mode}_mv"] for mode in MODES}
    offset_count = len(samples["fast"])
    offset_stats = {mode: (float(np.mean(samples[mode])), float(np.std(samples[mode], ddof=1))) for mode in MODES}
    common_mode_rows, common_mode_count = offset_rows()

    # model parameters and its comparison with the transistors
    parameter_rows, comparison_rows = [], []
    shown = [("a0", "DC loop gain", "dB", lambda v: 20 * math.log10(v)), ("gbw", "gain-bandwidth", "MHz", lambda v: v * 1e-6),
             ("gmo", "output transconductance", "mS", lambda v: v * 1e3), ("fz", "doublet zero", "MHz", lambda v: v * 1e-6),
             ("fp", "doublet pole", "MHz", lambda v: v * 1e-6), ("f3", "pole above the crossing", "MHz", lambda v: v * 1e-6),
             ("fx", "its zero", "MHz", lambda v: v * 1e-6), ("fn", "pole pair", "MHz", lambda v: v * 1e-6),
             ("q", "pole pair Q", "", lambda v: v), ("slew_up", "slew rate rising", "V/us", lambda v: v * 1e-6),
             ("slew_down", "slew rate falling", "V/us", lambda v: v * 1e-6),
             ("headroom_high", "headroom high", "mV", lambda v: v * 1e3), ("headroom_low", "headroom low", "mV", lambda v: v * 1e3)]
    summaries = {}
    for corner in CORNERS:
        path = SIGNOFF / SIGNOFF_RUN / "spec" / "model" / corner / "model_parameters.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run make signoff first")
        summaries[corner] = json.loads(path.read_text())["parameters"]
    for mode in MODES:
        for key, label, unit, convert in shown:
            parameter_rows.append([f"{label}, {mode} mode", unit]
                                  + [number(convert(summaries[corner][f"{key}_{mode}"]), 4) for corner in CORNERS])
    for load, suffix in (("20 pF", ""), ("100 pF", "_100p")):
        macro = per_corner(model, "model", f"settle_macro{suffix}_ns")
        fitted = per_corner(model, "model", f"settle_model{suffix}_ns")
        error = per_corner(model, "model", f"settle_error{suffix}_pct", digits=2)
        comparison_rows.append([f"extracted core, {load}", "ns"] + macro)
        comparison_rows.append([f"model, {load}", "ns"] + fitted)
        comparison_rows.append([f"difference, {load}", "%"] + error)
    settle_limit = limit_of("model_settle", "max")
    record_steps = " and ".join(f"{step:g} V" for step in record["steps_v"])
    record_loads = f"{min(record['loads_pf']):g} pF to {max(record['loads_pf']):g} pF"
    record_corners = " and ".join(record["corners"])

    # plots
    plots = [plot_open_loop(plt), plot_small_step(plt), plot_large_step(plt), plot_swing(plt),
             plot_offset(plt, samples), plot_long_record(plt, record)]
    if not (DOC / "layout.png").is_file():
        raise DatasheetError("doc/layout.png is missing: run make layout-plot")

    corner_header = list(CORNERS)
    figure_header = ["Figure", "Unit"] + corner_header + ["Source", "Run"]
    sign_off = verdict(SIGNOFF_RUN)
    core_verdict = verdict("meerkat_core")

    out = [
        "<!-- Generated by python/meerkat/datasheet.py (make datasheet) from the runs named below; do not edit. -->",
        "",
        "# meerkat-drive datasheet",
        "",
        "meerkat-drive is a rail-to-rail class-AB operational amplifier hard macro on IHP SG13G2. It buffers",
        "an ADC input and serves as a general-purpose op-amp in fast mode (5 MHz into 20 pF and 10 kOhm),",
        "and draws tens of microamps in slow mode. It is powered only while EN is high and wakes in under",
        "2 us in fast mode.",
        "",
        "## Runs",
        "",
        "Every figure below gives its source and the run that printed it. The source is extracted (the",
        "drawn core as Magic extracts it, with its wiring capacitance) or model (the Verilog-A model, with",
        "the parameters that the model bench of the sign-off took from the extracted core at the corner).",
        "A run is named with the bench that printed the figure, as in \"datasheet, pulses\".",
        "",
        table(["Run", "Command", "Results"], [[name, command, f"`{folder}`"] for name, command, folder in RUNS]),
        "",
        f"Every source file that the last sign-off read is the same as in commit {checkout}. That sign-off",
        f"of signoff/meerkat.toml ended `{sign_off}`, and that of signoff/meerkat_core.toml ended",
        f"`{core_verdict}`.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Function"], [
            ["INP, INN", "input", "Non-inverting and inverting inputs, 0 to VDD"],
            ["OUT", "output", "Rail-to-rail output, high impedance in power-down"],
            ["EN", "input, static", "High enables the macro, low is power-down"],
            ["MODE", "input, static", "High is fast mode, low is slow mode; change it while EN is low"],
            ["IBIAS", "input", "5 uA reference current into the pin"],
            ["VDD, VSS", "supply", "2.7 to 3.6 V"],
        ]),
        "",
        "## Corners",
        "",
        table(["Corner", "Devices", "VDD", "Temperature", "Passives"], [
            ["tt", "typical", "3.3 V", "27 C", "typical"],
            ["ss_cold", "slow", "2.7 V", "-40 C", "worst case"],
            ["ss_hot", "slow", "2.7 V", "105 C", "worst case"],
            ["ff_hot", "fast", "3.6 V", "105 C", "best case"],
        ]),
        "",
        "## Specification (extracted)",
        "",
        "Each row holds at every corner listed, on the extracted core, with 20 pF and 10 kOhm to VDD/2, in",
        f"the sign-off run. The offset rows give the mean plus three sigma of {offset_count} mismatch samples at tt.",
        "",
        table(["Row", "Limit"] + corner_header + ["Status"], spec_rows),
        "",
        "## Further figures",
        "",
        "No row gates these. A full-range step takes the follower from 0.3 V to VDD - 0.3 V or back, and",
        "its rows give the largest move of OUT against the step's direction after the edge, read from",
        "records with steps of 1 ns or less. Input noise is an estimate from the small-signal .noise",
        "analysis with the kit's noise models, the rppd resistors included, referred to the input of the",
        "follower. It holds the two 1 kOhm resistors of the testbench's inputs, about 5.8 nV/rtHz together.",
        "Each noise density is followed by the three schematic devices with the largest shares of the",
        "noise power at that frequency, the fingers of each device summed. CMRR and PSRR are read on the",
        "follower at VDD/2. The CMRR is that of the matched core, because these runs draw no mismatch",
        "sample and mismatch sets the real figure.",
        "",
        table(figure_header, extra),
        "",
        "## Offset",
        "",
        f"The offset bench of the sign-off gives the input offset of {offset_count} mismatch samples at tt: fast mode",
        f"{offset_stats['fast'][0]:+.2f} mV mean and {offset_stats['fast'][1]:.2f} mV sigma, slow mode"
        f" {offset_stats['slow'][0]:+.2f} mV mean and {offset_stats['slow'][1]:.2f} mV sigma (extracted).",
        f"The offsetcm bench of the datasheet runs measures the follower's offset on {common_mode_count} mismatch",
        "samples at tt with the input at 0.3 V, VDD/2 and VDD - 0.3 V, each sample in both modes.",
        "",
        table(["Figure", "Unit", "Mean", "3 sigma", "Source", "Run"], common_mode_rows),
        "",
        "## Wake-up",
        "",
        "The wakeup bench of the sign-off wakes the follower in fast mode with 20 pF and 10 kOhm to VDD/2 and",
        "its input 10 mV above the level that the load holds in power-down, and records 40 us from EN. A",
        "bias node has settled once it stays within 5 mV of its value at the end of the record. The spread",
        "over the last 10 us shows whether the record outlasts the slowest drift, and the moves after",
        "1.5 us are those of the class-AB and cascode gates against their final values.",
        "",
        table(figure_header, wake_rows),
        "",
        "The pulses bench of the datasheet runs wakes the same follower after a short power-down. EN is",
        "high for 300 ns, or for 4 us so that the macro settles first, then low for 50 ns and high again.",
        "The clean wake-up starts from a settled power-down. Each figure is taken after the last rise of",
        "EN: the largest difference between OUT and its input, the peak supply current (VDD and IBIAS),",
        "and the time after which OUT stays within 1 mV of its input. An output that never comes within",
        "1 mV would show the length of its record, 6 us in fast mode and 10 us in slow mode.",
        "",
        table(figure_header, pulse_rows),
        "",
        "## Mode changes",
        "",
        "MODE must change only while EN is low, and the macro then wakes in the new mode. A change while",
        "the macro is enabled kicks OUT, because the slow-mode Miller capacitors are switched onto or off",
        "the output gates (GP and GN) while the bias currents step by a factor of ten. The table is for a",
        "10 ns MODE edge through 1 kOhm, as a follower at VDD/2 with 20 pF and 10 kOhm. A slower edge kicks",
        "OUT further, up to most of the way to a rail.",
        "",
        table(figure_header, kick_rows),
        "",
        "## Curves",
        "",
        f"![Loop gain]({plots[0]})",
        "",
        "Follower loop gain at tt, extracted, from the loop bench of `make signoff`.",
        "",
        f"![Small step]({plots[1]})",
        "",
        "10 mV follower steps at tt, extracted, from the steps bench of `make datasheet`.",
        "",
        f"![Large step]({plots[2]})",
        "",
        "1.5 V follower steps at tt, extracted and model, from the model bench of `make signoff`.",
        "",
        f"![Output swing]({plots[3]})",
        "",
        "Output swing against load current at tt, extracted, from the swingload bench of `make datasheet`.",
        "",
        f"![Offset]({plots[4]})",
        "",
        "Offset of the mismatch samples at tt, extracted, from the offset bench of `make signoff`.",
        "",
        "## Model",
        "",
        "model/meerkat_opamp.va has the macro's pins. Its parameters are taken by the model bench of the",
        "sign-off at each corner from the extracted core: the DC gain, the output transconductance, the",
        "slew rates and the headroom are measured, and the doublet and the poles above the crossing are",
        "fitted to the open-loop response. The second pole is formed at OUT by the output",
        "transconductance and whatever load the testbench connects. Parameters of the sign-off (model):",
        "",
        table(["Parameter", "Unit"] + corner_header, parameter_rows),
        "",
        "The model and the extracted core settle a 10 mV fast-mode follower step to 0.1 % in these times,",
        f"from the model bench of the sign-off. Row model_settle gates the 20 pF difference at {settle_limit:g} %,",
        "and the 100 pF comparison only reports.",
        "",
        table(["Figure", "Unit"] + corner_header, comparison_rows),
        "",
        f"The long record (doc/long_record.rst) runs the model alone on {record_steps} steps from",
        f"{record_loads} at {record_corners}.",
        "",
        f"![Long record]({plots[5]})",
        "",
        "Large-step settling against load, model, from `make long-record`.",
        "",
        "## Layout",
        "",
        "The drawn core (extracted figures above come from it):",
        "",
        "![Layout](layout.png)",
        "",
    ]
    return "\n".join(out)


if __name__ == "__main__":
    sys.exit(main())
