"""Long record: the model's large-step settling against load capacitance, from sign-off parameters.

Reads the model parameters that the model bench wrote at each corner of the last sign-off run,
simulates the model alone at tt and at the slowest corner, and writes doc/long_record.rst and
build/long_record/long_record.json.
"""

import argparse
import json
import sys
from pathlib import Path

from .errors import MeasurementError, RawFileError
from .modelbench import BenchError, run_deck
from .raw import read_raw
from .settle import settling_time

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "meerkat" / "spec" / "model"
OUTPUT = ROOT / "build" / "long_record"
DOCUMENT = ROOT / "doc" / "long_record.rst"
COMMAND = "make long-record"

LOADS_PF = (10, 20, 50, 100, 150, 200)
STEPS_V = (1.0, 2.0)
MODES = ("fast", "slow")
BAND = 1e-3

# the input rises at RISE and falls at FALL; the run ends at STOP
TIMING = {
    "fast": {"rise": 0.5e-6, "fall": 10.5e-6, "stop": 20e-6, "step": 2e-9},
    "slow": {"rise": 0.5e-6, "fall": 50.5e-6, "stop": 100e-6, "step": 20e-9},
}

DECK = """meerkat_opamp model, follower large steps against load capacitance
.include {header}
.include {card}
.param cl=20p swing=1 speed=1

vsup vdd 0 {{vdd}}
vmid half 0 {{vdd/2}}
rload out half 10k
cload out half {{cl}}
rbias ibias vdd 100k

vin in 0 pwl(0 {{vdd/2-swing/2}} {rise} {{vdd/2-swing/2}} {rise_end} {{vdd/2+swing/2}} {fall} {{vdd/2+swing/2}} {fall_end} {{vdd/2-swing/2}})
ven en 0 {{vdd}}
vmode mode_drive 0 {{speed*vdd}}
rinp in inp 1k
rinn out inn 1k
rmode mode_drive mode 1k

xdut inp inn out en mode ibias vdd 0 meerkat_opamp

.options reltol=1e-4 method=gear rshunt=1e12

.control
pre_osdi {osdi}
set num_threads=1
set filetype=binary
save out
{runs}
.endc

.end
"""

RUN = """alterparam cl = {load}p
alterparam swing = {swing}
reset
tran {print_step} {stop} 0 {step}
write {name}.raw out
"""


def run_name(mode, swing, load):
    return f"{mode}_{swing:g}v_{load}p"


def corner_runs(source, corner, folder, osdi):
    """Simulate every mode, step and load at one corner; settling times in s, or the failure."""
    runs = folder / corner
    header = source / corner / "header.spice"
    card = source / corner / "model_card.spice"
    for needed in (header, card):
        if not needed.is_file():
            raise BenchError(f"{needed} is missing: run make signoff first")
    vdd = float(json.loads((source / corner / "model_parameters.json").read_text())["vdd"])

    results = {}
    for mode in MODES:
        timing = TIMING[mode]
        blocks, names = [], []
        for swing in STEPS_V:
            for load in LOADS_PF:
                name = run_name(mode, swing, load)
                names.append(name)
                blocks.append(RUN.format(load=load, swing=swing, print_step=timing["step"] / 2,
                                         stop=timing["stop"], step=timing["step"], name=name))
        deck = DECK.format(header=header, card=card, osdi=osdi, rise=timing["rise"],
                           rise_end=timing["rise"] + 10e-9, fall=timing["fall"],
                           fall_end=timing["fall"] + 10e-9, runs="".join(blocks))
        deck = deck.replace(".param cl=20p swing=1 speed=1", f".param cl=20p swing=1 speed={int(mode == 'fast')}")
        run_deck(runs, mode, deck, [f"{name}.raw" for name in names])

        for swing in STEPS_V:
            for load in LOADS_PF:
                data = read_raw(runs / f"{run_name(mode, swing, load)}.raw")
                t, out = data.scale.real, data["v(out)"].real
                high, low = vdd / 2 + swing / 2, vdd / 2 - swing / 2
                split = t < timing["fall"]
                band = BAND * swing
                times = []
                for part, start, final in ((split, timing["rise"], high), (~split, timing["fall"], low)):
                    try:
                        times.append(settling_time(t[part], out[part], start, band, final=final))
                    except MeasurementError as error:
                        times.append(str(error))
                results[mode, swing, load] = times
    return results, vdd


def slowest_corner(source):
    """The corner with the lowest fast-mode gain-bandwidth in the last model runs."""
    corners = {}
    for path in sorted(source.glob("*/model_parameters.json")):
        corners[path.parent.name] = json.loads(path.read_text())["parameters"]["gbw_fast"]
    if "tt" not in corners or len(corners) < 2:
        raise BenchError(f"model parameters of tt and at least one other corner are missing under {source}")
    return min(corners, key=corners.get)


def cell(times):
    """Worst of rising and falling settling in us, or the failure."""
    failures = [item for item in times if isinstance(item, str)]
    if failures:
        return "not settled"
    return f"{max(times) * 1e6:.2f}"


def write_document(tables, notes):
    lines = [
        "Long record of the model",
        "========================",
        "",
        ".. This file is generated by python/meerkat/longrecord.py (make long-record); do not edit.",
        "",
        "The Verilog-A model runs alone here, as a follower with 10 kOhm to mid-supply and the load",
        "capacitance of each column, on steps of 1 V and 2 V about mid-supply in both modes. Each",
        "cell is the longer of the rising and the falling step's 0.1 % settling time in us, measured",
        "from the start of the input's 10 ns edge. The parameters are those that the model bench",
        "took from the extracted core at that corner in the last sign-off run, so these figures come",
        f"from the model, not from the transistors. Command: ``{COMMAND}`` after ``make signoff``.",
        "",
    ]
    for corner, vdd, rows in tables:
        title = f"{corner}, VDD = {vdd:g} V"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Mode, step")
        lines += [f"     - {load} pF" for load in LOADS_PF]
        for label, cells in rows:
            lines.append(f"   * - {label}")
            lines += [f"     - {value}" for value in cells]
        lines.append("")
    if notes:
        lines += ["Failures", "--------", ""]
        lines += [f"- {note}" for note in notes]
        lines.append("")
    DOCUMENT.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.longrecord", description=__doc__)
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "meerkat_opamp.osdi"))
    parser.add_argument("--runs", default=str(RUNS), help="the model bench's run folders, one a corner")
    args = parser.parse_args(argv)
    osdi, source = Path(args.osdi), Path(args.runs).resolve()
    try:
        if not osdi.is_file():
            raise BenchError(f"{osdi} is missing: run make model first")
        corners = ["tt", slowest_corner(source)]
        tables, notes, record = [], [], {}
        for corner in corners:
            results, vdd = corner_runs(source, corner, OUTPUT, osdi.resolve())
            rows = []
            for mode in MODES:
                for swing in STEPS_V:
                    cells = [cell(results[mode, swing, load]) for load in LOADS_PF]
                    rows.append((f"{mode}, {swing:g} V", cells))
                    for load in LOADS_PF:
                        times = results[mode, swing, load]
                        record[f"{corner}/{run_name(mode, swing, load)}"] = times
                        for edge, item in zip(("rising", "falling"), times):
                            if isinstance(item, str):
                                notes.append(f"{corner}, {mode} mode, {swing:g} V {edge} into {load} pF: {item}")
            tables.append((corner, vdd, rows))
    except (BenchError, MeasurementError, RawFileError, OSError, KeyError) as error:
        print(f"error: meerkat.longrecord: {error}", file=sys.stderr)
        return 1

    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "long_record.json").write_text(json.dumps(
        {"corners": corners, "loads_pf": LOADS_PF, "steps_v": STEPS_V, "settling_s": record}, indent=1) + "\n")
    write_document(tables, notes)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}; {len(notes)} step(s) did not settle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
