"""Model bench: parameters from the macro at one corner, then model and macro on the same step.

Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_VDD set. Prints the figures as "name = value" and exits non-zero on any failure.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError, RawFileError
from .fit import fit_loop, follower_error, output_transconductance, slew_rate
from .loop import phase_margin, unity_gain_frequency
from .raw import read_raw
from .settle import edges, settling_time

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "bench" / "model"
SOURCE = ROOT / "model" / "meerkat_opamp.va"

MODES = ("fast", "slow")
RLOAD = 10e3
CLOAD = 20e-12

# step.sp: a 10 mV step at 200 ns, judged to 0.1 %
STEP_AT = 200e-9
STEP_BAND = 10e-6
STEP_LOADS = ("20p", "100p")

# slew.sp: 1.5 V about mid-supply, up at RISE and down at FALL, judged to 0.1 %
SLEW_SWING = 1.5
SLEW_TIMES = {"fast": (200e-9, 1.5e-6), "slow": (0.5e-6, 15.5e-6)}
SLEW_BAND = 1.5e-3

# the output transconductance is read this far below the crossing
GMO_READ = 0.1

# step.sp's IBIAS mirror: 5 uA in its reference branch and 5 uA into IBIAS
MIRROR = 10e-6

# model-only settings that no run here measures
FIXED = {"rload_fit": RLOAD, "tau_on": 300e-9, "ipd": 20e-9}


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def compose(body, includes, preamble=()):
    """A runnable deck: the body's title line, the includes, then the rest of the body."""
    title, rest = body.split("\n", 1)
    lines = [title] + [f".include {path}" for path in includes]
    deck = "\n".join(lines) + "\n" + rest
    if preamble:
        deck = deck.replace(".control\n", ".control\n" + "\n".join(preamble) + "\n", 1)
    return deck


def run_deck(folder, name, deck, expected):
    """Write and run one deck in folder; every expected raw file must come out of it."""
    folder.mkdir(parents=True, exist_ok=True)
    for raw in expected:
        (folder / raw).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
            raise BenchError(f"{folder / name}.sp: {line.strip()}")
    missing = [raw for raw in expected if not (folder / raw).is_file()]
    if missing:
        raise BenchError(f"{folder / name}.sp wrote no {', '.join(missing)}")


def vector(path, name):
    data = read_raw(path)
    if name not in data:
        raise RawFileError(path, f"has no {name}, only {', '.join(data.names)}")
    return data.scale.real, data[name]


def macro_parameters(folder, vdd):
    """Model parameters of both modes from the macro's runs in folder, with what backs them."""
    parameters, record = dict(FIXED), {}
    for mode in MODES:
        freq, gain = vector(folder / f"loop_{mode}.raw", "loop_gain")
        zfreq, zout = vector(folder / f"zout_{mode}.raw", "v(zout)")
        # the load pole is the output transconductance into the bench's load
        ugf = unity_gain_frequency(freq, gain)
        gmo = output_transconductance(zfreq, zout.astype(complex), RLOAD, CLOAD, GMO_READ * ugf)
        loop = fit_loop(freq, gain, (gmo + 1 / RLOAD) / (2 * math.pi * CLOAD))

        rise, fall = SLEW_TIMES[mode]
        t, out = vector(folder / f"slew_{mode}.raw", "v(out)")
        low, high = vdd / 2 - SLEW_SWING / 2, vdd / 2 + SLEW_SWING / 2
        rising, falling = edges(t, out.real, fall)
        up = slew_rate(*rising, low, high)
        down = -slew_rate(*falling, high, low)

        headroom = {}
        for side in ("high", "low"):
            level = float(vector(folder / f"limit_{mode}_{side}.raw", "v(out)")[1].real[0])
            supply = float(vector(folder / f"limit_{mode}_{side}.raw", "v(vdd)")[1].real[0])
            headroom[side] = supply - level if side == "high" else level

        parameters.update({
            f"a0_{mode}": loop["a0"], f"gbw_{mode}": loop["gbw"], f"gmo_{mode}": gmo,
            f"fz_{mode}": loop["fz"], f"fp_{mode}": loop["fp"], f"f3_{mode}": loop["f3"], f"fx_{mode}": loop["fx"],
            f"fn_{mode}": loop["fn"], f"q_{mode}": loop["q"],
            f"slew_up_{mode}": up, f"slew_down_{mode}": down,
            f"headroom_high_{mode}": headroom["high"], f"headroom_low_{mode}": headroom["low"],
        })
        record.update({
            f"ugf_{mode}_mhz": ugf * 1e-6, f"pm_{mode}_deg": phase_margin(freq, gain),
            f"load_pole_{mode}_mhz": loop["f2"] * 1e-6, f"fit_rms_{mode}_db": loop["rms_db"],
            f"fit_rms_{mode}_deg": loop["rms_deg"],
        })

    # the bench's supply also feeds the IBIAS mirror, whose current the model's own pin draws
    t, supply = vector(folder / "step_20p.raw", "i(supply)")
    parameters["iq_fast"] = float(np.mean(supply.real[t < STEP_AT])) - MIRROR
    return parameters, record


def model_card(parameters):
    """The model card and a wrapper that gives the Verilog-A device the macro's cell name."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return (
        "* model of the macro, parameters written by meerkat.modelbench\n"
        f".model meerkat_model meerkat_opamp {values}\n"
        ".subckt meerkat_opamp INP INN OUT EN MODE IBIAS VDD VSS\n"
        "nmodel INP INN OUT EN MODE IBIAS VDD VSS meerkat_model\n"
        ".ends meerkat_opamp\n"
    )


def step_settling(path):
    """0.1 % settling time of the follower's 10 mV step, against the input's own move."""
    data = read_raw(path)
    t = data.scale.real
    error = follower_error(t, data["v(out)"].real, data["v(in)"].real, STEP_AT)
    return settling_time(t, error, STEP_AT, STEP_BAND, final=0.0)


def slew_settling(path, mode, vdd):
    """Worst 0.1 % settling time of the 1.5 V follower steps, rising and falling."""
    data = read_raw(path)
    t, out = data.scale.real, data["v(out)"].real
    rise, fall = SLEW_TIMES[mode]
    low, high = vdd / 2 - SLEW_SWING / 2, vdd / 2 + SLEW_SWING / 2
    rising, falling = edges(t, out, fall)
    return max(
        settling_time(*rising, rise, SLEW_BAND, final=high),
        settling_time(*falling, fall, SLEW_BAND, final=low),
    )


def compile_model(folder):
    osdi = folder / "meerkat_opamp.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {done.stdout}{done.stderr}")
    return osdi


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: meerkat.modelbench needs SIGNOFF_DIR, _HEADER, _NETLIST and _VDD: {error}", file=sys.stderr)
        return 2

    try:
        macro = folder / "macro"
        for name, raws in (
            ("ac", [f"{kind}_{mode}.raw" for kind in ("loop", "zout") for mode in MODES]),
            ("step", [f"step_{load}.raw" for load in STEP_LOADS]),
            ("slew", [f"slew_{mode}.raw" for mode in MODES]
             + [f"limit_{mode}_{side}.raw" for mode in MODES for side in ("high", "low")]),
        ):
            run_deck(macro, name, compose((BENCHES / f"{name}.sp").read_text(), [header, netlist]), raws)

        parameters, record = macro_parameters(macro, vdd)
        summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
                   "parameters": parameters, "record": record}
        (folder / "model_parameters.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
        (folder / "model_card.spice").write_text(model_card(parameters))

        model = folder / "model"
        osdi = compile_model(folder)
        preamble = [f"pre_osdi {osdi}"]
        run_deck(model, "step", compose((BENCHES / "step.sp").read_text(),
                 [header, folder / "model_card.spice"], preamble), [f"step_{load}.raw" for load in STEP_LOADS])
        run_deck(model, "slew", compose((BENCHES / "slew.sp").read_text(),
                 [header, folder / "model_card.spice"], preamble), [f"slew_{mode}.raw" for mode in MODES])

        figures = {}
        for load in STEP_LOADS:
            macro_time = step_settling(macro / f"step_{load}.raw")
            model_time = step_settling(model / f"step_{load}.raw")
            suffix = "" if load == "20p" else f"_{load}"
            figures[f"settle_macro{suffix}_ns"] = macro_time * 1e9
            figures[f"settle_model{suffix}_ns"] = model_time * 1e9
            figures[f"settle_error{suffix}_pct"] = abs(model_time - macro_time) / macro_time * 100
        for mode in MODES:
            macro_time = slew_settling(macro / f"slew_{mode}.raw", mode, vdd)
            model_time = slew_settling(model / f"slew_{mode}.raw", mode, vdd)
            figures[f"large_settle_macro_{mode}_us"] = macro_time * 1e6
            figures[f"large_settle_model_{mode}_us"] = model_time * 1e6
            figures[f"large_settle_error_{mode}_pct"] = abs(model_time - macro_time) / macro_time * 100
    except (BenchError, MeasurementError, RawFileError, OSError) as error:
        print(f"error: meerkat.modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in {**figures, **record}.items():
        print(f"{name} = {value:.6g}")
    for mode in MODES:
        print(f"gmo_{mode}_ms = {parameters[f'gmo_{mode}'] * 1e3:.6g}")
        print(f"slew_up_{mode}_v_per_us = {parameters[f'slew_up_{mode}'] * 1e-6:.6g}")
        print(f"slew_down_{mode}_v_per_us = {parameters[f'slew_down_{mode}'] * 1e-6:.6g}")
        print(f"doublet_zero_{mode}_mhz = {parameters[f'fz_{mode}'] * 1e-6:.6g}")
        print(f"doublet_pole_{mode}_mhz = {parameters[f'fp_{mode}'] * 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
