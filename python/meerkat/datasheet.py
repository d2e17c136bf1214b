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

# figure lines of ngspice's print and meas, and of the post steps
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

SOURCES = {
    "extracted": "`make signoff` (signoff run signoff/meerkat.toml and signoff/meerkat_core.toml), extracted core",
    "datasheet": "`make datasheet` (signoff sim signoff/extra/datasheet.toml and the supply bench), extracted core",
    "model": "the Verilog-A model, with the parameters that the model bench of `make signoff` took at the corner",
    "long record": "`make long-record`, the Verilog-A model alone (doc/long_record.rst)",
}


class DatasheetError(RuntimeError):
    """A run that the datasheet needs is missing or unreadable."""


def figures_of(log):
    """Every 'name = number' of one log; the last value printed under a name counts."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


@functools.lru_cache(maxsize=None)
def bench_figures(run, bench, corner, logs=("run.log", "post.log", "command.log")):
    folder = SIGNOFF / run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run make signoff and make datasheet first")
    found = {}
    for name in logs:
        if (folder / name).is_file():
            found.update(figures_of(folder / name))
    return found


def figure(run, bench, corner, name):
    found = bench_figures(run, bench, corner)
    if name not in found:
        raise DatasheetError(f"{run}/{bench}/{corner} printed no {name}")
    return found[name]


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
        data = read_raw(SIGNOFF / "meerkat" / "spec" / "loop" / "tt" / f"loop_{mode}_mid.raw")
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
        t, out, inp = step_trace(SIGNOFF / "datasheet.sim.steps" / "spec" / "steps" / "tt" / f"step_{mode}.raw", 200e-9)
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
    folder = SIGNOFF / "meerkat" / "spec" / "model" / "tt"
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
    folder = SIGNOFF / "datasheet.sim.swingload" / "spec" / "swingload" / "tt"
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


def rejection_rows():
    """CMRR, then PSRR from VDD and from VSS side by side, at 1 kHz and 100 kHz in both modes."""
    rows = []
    for mode in MODES:
        for frequency in ("1k", "100k"):
            rows.append([f"CMRR at {frequency}Hz, {mode} mode", "dB"]
                        + per_corner("datasheet.sim.rejection", "rejection", f"cmrr_{frequency}_{mode}_db"))
    for mode in MODES:
        for frequency in ("1k", "100k"):
            for name, label in (("psrr", "PSRR from VDD"), ("psrrn", "PSRR from VSS")):
                rows.append([f"{label} at {frequency}Hz, {mode} mode", "dB"]
                            + per_corner("datasheet.sim.rejection", "rejection", f"{name}_{frequency}_{mode}_db"))
    return rows


def build():
    checkout = run_name()
    plt = plotting()
    rows = rows_of("meerkat")
    core_rows = rows_of("meerkat_core")
    record = json.loads((ROOT / "build" / "long_record" / "long_record.json").read_text())

    # specification rows, worst over the corners
    by_row = {}
    for row in rows + core_rows:
        by_row.setdefault(row["row"], []).append(row)
    spec_lines = []
    for spec in limits():
        name = spec["name"]
        found = by_row.get(name)
        if not found:
            raise DatasheetError(f"row {name} is not in the values of the last runs")
        values = {item["where"]: float(item["value"]) for item in found}
        bound = " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)
        cells = []
        for corner in CORNERS:
            # mismatch rows are judged on their statistic, named after the corner
            matches = [where for where in values if where == corner or where.startswith(corner + ",")]
            cells.append(", ".join(number(values[where]) + ("" if where == corner else f" ({where.split(', ', 1)[1]})")
                                   for where in matches))
        others = [where for where in values if where.split(",")[0] not in CORNERS]
        note = ", ".join(f"{where} {number(values[where])}" for where in others)
        judged = [v for w, v in values.items()]
        if "min" in spec and "max" in spec:
            worst = max(judged, key=abs)
        elif "min" in spec:
            worst = min(judged)
        else:
            worst = max(judged)
        met = ("min" not in spec or worst >= spec["min"]) and ("max" not in spec or worst <= spec["max"])
        status = "met" if met else ("missed (stretch)" if spec.get("stretch") else "missed")
        spec_lines.append([spec.get("about", name) + (f" ({note})" if note else ""), f"{bound} {spec.get('unit', '')}"]
                          + cells + [status])

    # figures that no row gates, per corner
    extra = []

    def add(label, unit, cells, source):
        extra.append([label, unit] + cells + [source])

    add("Unity-gain frequency, slow mode", "MHz", per_corner("meerkat", "model", "ugf_slow_mhz"), "extracted")
    for mode in MODES:
        add(f"Gain margin, {mode} mode, worst of three common modes", "dB",
            per_corner("meerkat", "loop", f"gain_margin_{mode}_db"), "extracted")
    for mode in MODES:
        add(f"Slew rate rising, {mode} mode", "V/us", per_corner("meerkat", "model", f"slew_up_{mode}_v_per_us"), "extracted")
        add(f"Slew rate falling, {mode} mode", "V/us", per_corner("meerkat", "model", f"slew_down_{mode}_v_per_us"), "extracted")
    add("0.1 % settling, 10 mV step, fast mode, 20 pF", "ns", per_corner("meerkat", "model", "settle_macro_ns"), "extracted")
    add("0.1 % settling, 10 mV step, fast mode, 100 pF", "ns", per_corner("meerkat", "model", "settle_macro_100p_ns"), "extracted")
    for mode in MODES:
        add(f"0.1 % settling, 1.5 V step, {mode} mode, 20 pF", "us",
            per_corner("meerkat", "model", f"large_settle_macro_{mode}_us"), "extracted")
    for mode in MODES:
        add(f"Quiescent current, {mode} mode", "uA", per_corner("datasheet.sim.supply", "supply", f"iq_{mode}_ua"), "datasheet")
    add("Power-down current", "nA", per_corner("datasheet.sim.supply", "supply", "ipd_na"), "datasheet")
    for mode in MODES:
        add(f"Largest load for 45 deg phase margin, {mode} mode", "pF",
            per_corner("datasheet.sim.cload", "cload", f"cmax_45_{mode}_pf"), "datasheet")
    for mode in MODES:
        for frequency in ("1k", "100k"):
            add(f"Input noise at {frequency}Hz, {mode} mode (.noise estimate)", "nV/rtHz",
                per_corner("datasheet.sim.noise", "noise", f"noise_{frequency}_{mode}_nv"), "datasheet")
    for row in rejection_rows():
        add(row[0], row[1], row[2:], "datasheet")

    kick = {name: per_corner("datasheet.sim.kick", "kick", name)
            for name in ("kick_to_slow_mv", "kick_to_fast_mv", "recover_to_slow_us", "recover_to_fast_us")}

    # offset samples
    samples = {mode: [] for mode in MODES}
    for log in sorted((SIGNOFF / "meerkat" / "spec" / "offset").glob("*/run.log")):
        found = figures_of(log)
        for mode in MODES:
            if f"offset_{mode}_mv" not in found:
                raise DatasheetError(f"{log} printed no offset_{mode}_mv")
            samples[mode].append(found[f"offset_{mode}_mv"])
    if len(samples["fast"]) < 2:
        raise DatasheetError("fewer than two offset samples in the last sign-off run")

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
        path = SIGNOFF / "meerkat" / "spec" / "model" / corner / "model_parameters.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run make signoff first")
        summaries[corner] = json.loads(path.read_text())["parameters"]
    for mode in MODES:
        for key, label, unit, convert in shown:
            parameter_rows.append([f"{label}, {mode} mode", unit]
                                  + [number(convert(summaries[corner][f"{key}_{mode}"]), 4) for corner in CORNERS])
    for load, suffix in (("20 pF", ""), ("100 pF", "_100p")):
        macro = per_corner("meerkat", "model", f"settle_macro{suffix}_ns")
        model = per_corner("meerkat", "model", f"settle_model{suffix}_ns")
        error = per_corner("meerkat", "model", f"settle_error{suffix}_pct", digits=2)
        comparison_rows.append([f"extracted core, {load}", "ns"] + macro)
        comparison_rows.append([f"model, {load}", "ns"] + model)
        comparison_rows.append([f"difference, {load}", "%"] + error)

    # plots
    plots = [plot_open_loop(plt), plot_small_step(plt), plot_large_step(plt), plot_swing(plt),
             plot_offset(plt, samples), plot_long_record(plt, record)]
    if not (DOC / "layout.png").is_file():
        raise DatasheetError("doc/layout.png is missing: run make layout-plot")

    corner_header = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    offset_stats = {mode: (float(np.mean(samples[mode])), float(np.std(samples[mode], ddof=1))) for mode in MODES}
    sign_off = verdict("meerkat")
    core_verdict = verdict("meerkat_core")

    out = [
        "<!-- Generated by python/meerkat/datasheet.py (make datasheet) from the runs named below; do not edit. -->",
        "",
        "# meerkat-drive datasheet",
        "",
        "meerkat-drive is a rail-to-rail class-AB operational amplifier hard macro on IHP SG13G2. It buffers",
        "an ADC input and serves as a general-purpose op-amp in fast mode (5 MHz into 20 pF and 10 kOhm),",
        "and draws tens of microamps in slow mode. It is powered only while EN is high and wakes in under",
        "2 us. Every figure below names its source: extracted (the drawn core, capacitance extracted),",
        "model (the Verilog-A model), or long record (the model alone over loads).",
        "",
        "## Runs",
        "",
        table(["Source", "Run"], [[key, value] for key, value in SOURCES.items()]),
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
        "Each row holds at every corner listed, on the extracted core, with 20 pF and 10 kOhm to VDD/2.",
        "The offset rows give the mean plus three sigma of 100 mismatch samples at tt.",
        "",
        table(["Row", "Limit"] + corner_header + ["Status"], spec_lines),
        "",
        "## Further figures",
        "",
        "No row gates these. Input noise is an estimate from the small-signal .noise analysis with the",
        "kit's noise models, the rppd resistors included, referred to the input of the follower. It holds",
        "the two 1 kOhm resistors of the testbench's inputs, about 5.8 nV/rtHz together. CMRR and PSRR are",
        "read on the follower at VDD/2. The CMRR is that of the matched core: mismatch sets the real figure,",
        "and these runs draw no mismatch sample.",
        "",
        table(["Figure", "Unit"] + corner_header + ["Source"], extra),
        "",
        f"Input offset of the 100 samples at tt: fast mode {offset_stats['fast'][0]:+.2f} mV mean,"
        f" {offset_stats['fast'][1]:.2f} mV sigma; slow mode {offset_stats['slow'][0]:+.2f} mV mean,"
        f" {offset_stats['slow'][1]:.2f} mV sigma (extracted).",
        "",
        "## Mode changes",
        "",
        "MODE is meant to change while EN is low; the macro then wakes in the new mode. A change while",
        "the macro is enabled works but kicks OUT, because the parked slow-mode capacitors share their",
        "charge with the cascode sources. As a follower at VDD/2 with 20 pF and 10 kOhm (datasheet runs):",
        "",
        table(["Figure", "Unit"] + corner_header, [
            ["Largest OUT error after MODE falls (to slow)", "mV"] + kick["kick_to_slow_mv"],
            ["Time until OUT stays within 1 mV, to slow", "us"] + kick["recover_to_slow_us"],
            ["Largest OUT error after MODE rises (to fast)", "mV"] + kick["kick_to_fast_mv"],
            ["Time until OUT stays within 1 mV, to fast", "us"] + kick["recover_to_fast_us"],
        ]),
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
        "transconductance and whatever load the testbench connects. Parameters of the last run (model):",
        "",
        table(["Parameter", "Unit"] + corner_header, parameter_rows),
        "",
        "The model and the extracted core settle a 10 mV fast-mode follower step to 0.1 % in these times.",
        "Row model_settle gates the 20 pF difference at 15 %; the 100 pF comparison only reports.",
        "",
        table(["Run", "Unit"] + corner_header, comparison_rows),
        "",
        "The long record (doc/long_record.rst) runs the model alone on 1 V and 2 V steps from 10 pF to",
        f"200 pF at {record['corners'][0]} and {record['corners'][1]}.",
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
