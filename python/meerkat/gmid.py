"""gm/ID tables of the sg13_hv MOS devices: ngspice sweeps, CSV tables and lookup."""

import argparse
import csv
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
ALIASES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")

# The models hold from L = 0.45 um (nMOS) and 0.40 um (pMOS), so 0.45 um is the shortest common length.
LENGTHS_UM = (0.45, 0.5, 1.0, 2.0, 4.0)
VDS_V = (0.2, 0.4, 0.8, 1.65)
WIDTH_UM = 10.0
VGS_STOP = 2.0
VGS_STEP = 0.01
ROOT = Path("build/gmid")

OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "vdss")
COLUMNS = (
    "vgs", "id_per_um", "gm_id", "ft_hz", "gm_gds",
    "vdsat_est", "vdsat_model", "cgg_per_um", "cgs_per_um", "cgd_per_um",
)
INDEX_COLUMNS = ("device", "length_um", "vds", "corner", "temp_c", "width_um", "points", "file")
LOG_COLUMNS = ("id_per_um", "ft_hz")


# Names

def device_name(device):
    name = ALIASES.get(device, device)
    if name not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    return name


def corner_name(corner):
    name = corner if corner.startswith("mos_") else f"mos_{corner}"
    if name not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return name


def table_file(device, length_um, vds):
    return f"{device}_L{length_um:g}_VDS{vds:g}.csv"


# Decks

def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {osdi / 'psp103.osdi'}\n"
        f"osdi {osdi / 'r3_cmc.osdi'}\n"
    )


def raw_file(device, length_um, vds):
    return f"{device}_L{length_um:g}_VDS{vds:g}.txt"


def deck(device, length_um, vds_list, corner, temp_c, pdk_root):
    """SPICE deck sweeping VGS at every VDS for one device and length.

    The pMOS is swept with negative gate and drain voltages, source and body at ground.
    """
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
    sign = -1 if device.endswith("pmos") else 1
    inner = f"@n.xm.n{device}"
    vectors = " ".join(f"{inner}[{param}]" for param in OP_PARAMS)

    lines = [
        f"* gm/ID sweep of {device}, L = {length_um:g} um, {corner}, {temp_c:g} C",
        f".lib {models} {corner}",
        f".temp {temp_c:g}",
        "Vd d 0 0",
        "Vg g 0 0",
        f"Xm d g 0 0 {device} w={WIDTH_UM:g}u l={length_um:g}u",
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    for vds in vds_list:
        lines += [
            f"alter vd dc={sign * vds:g}",
            f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
            f"wrdata {raw_file(device, length_um, vds)} {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Tables

def table_rows(raw_path):
    """Turn one wrdata file into table columns (magnitudes, per um of width)."""
    data = np.loadtxt(raw_path, skiprows=1, ndmin=2)
    vgs, ids, gm, gds = np.abs(data[:, :4].T)
    cgg, cgs, cgd, cgsol, cgdol, vdss = data[:, 4:].T

    # The model's cgg, cgs and cgd leave out the overlap capacitance, so we add cgsol and cgdol back.
    cgg_total = cgg + cgsol + cgdol
    gm_id = gm / ids
    return {
        "vgs": vgs,
        "id_per_um": ids / WIDTH_UM,
        "gm_id": gm_id,
        "ft_hz": gm / (2 * math.pi * cgg_total),
        "gm_gds": gm / gds,
        "vdsat_est": 2 / gm_id,
        "vdsat_model": np.abs(vdss),
        "cgg_per_um": cgg_total / WIDTH_UM,
        "cgs_per_um": (cgs + cgsol) / WIDTH_UM,
        "cgd_per_um": (cgd + cgdol) / WIDTH_UM,
    }


def write_table(path, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(*(columns[name] for name in COLUMNS)):
            writer.writerow(f"{value:.6g}" for value in row)


def run_deck(run_dir, device, length_um, vds_list, corner, temp_c, pdk_root):
    name = f"{device}_L{length_um:g}"
    deck_path = run_dir / f"{name}.cir"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(deck(device, length_um, vds_list, corner, temp_c, pdk_root))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, env=environment,
        )

    points = round(VGS_STOP / VGS_STEP) + 1
    tables = []
    for vds in vds_list:
        raw_path = run_dir / raw_file(device, length_um, vds)
        if result.returncode != 0 or not raw_path.exists():
            raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode}), see {log_path}")
        columns = table_rows(raw_path)
        if len(columns["vgs"]) != points:
            raise RuntimeError(f"{raw_path} has {len(columns['vgs'])} points, expected {points}, see {log_path}")
        tables.append((vds, columns))
    return tables


def build(root=ROOT, corner="mos_tt", temp_c=27.0, lengths=LENGTHS_UM, vds_list=VDS_V, jobs=2):
    """Sweep every device and length with ngspice and write the tables and index.csv under root."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, it must point at the folder that holds ihp-sg13g2")
    corner = corner_name(corner)
    root = Path(root)
    run_dir = root / "run"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit(pdk_root))

    # Sweeps
    jobs = max(1, min(jobs, 2))
    cases = [(device, length) for device in DEVICES for length in lengths]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [
            pool.submit(run_deck, run_dir, device, length, vds_list, corner, temp_c, pdk_root)
            for device, length in cases
        ]
        results = [future.result() for future in futures]

    # Tables and index
    index = []
    for (device, length), tables in zip(cases, results):
        for vds, columns in tables:
            name = table_file(device, length, vds)
            write_table(root / name, columns)
            index.append((device, f"{length:g}", f"{vds:g}", corner, f"{temp_c:g}",
                          f"{WIDTH_UM:g}", len(columns["vgs"]), name))
    with open(root / "index.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(INDEX_COLUMNS)
        writer.writerows(index)
    return index


# Lookup

class Table:
    """One gm/ID table: a VGS sweep of one device at one length and VDS.

    Voltages and currents are magnitudes, so a pMOS reads like an nMOS.
    """

    def __init__(self, columns, device="", length_um=float("nan"), vds=float("nan"),
                 corner="", temp_c=float("nan")):
        self.columns = columns
        self.device = device
        self.length_um = length_um
        self.vds = vds
        self.corner = corner
        self.temp_c = temp_c
        self._falling = self._falling_part()

    @classmethod
    def load(cls, device, length_um, vds, root=ROOT):
        """Load the table of device at length_um (um) and vds (V) from root."""
        device = device_name(device)
        root = Path(root)
        index_path = root / "index.csv"
        if not index_path.exists():
            raise FileNotFoundError(f"no gm/ID tables in {root}: run `make gmid` first")

        with open(index_path, newline="") as handle:
            entries = [row for row in csv.DictReader(handle) if row["device"] == device]
        for entry in entries:
            if math.isclose(float(entry["length_um"]), length_um, abs_tol=1e-6) and \
                    math.isclose(float(entry["vds"]), vds, abs_tol=1e-6):
                break
        else:
            lengths = sorted({float(entry["length_um"]) for entry in entries})
            biases = sorted({float(entry["vds"]) for entry in entries})
            raise KeyError(
                f"no {device} table at L = {length_um:g} um and VDS = {vds:g} V in {root} "
                f"(lengths {lengths}, VDS {biases}); add them to the sweep and run `make gmid`"
            )

        path = root / entry["file"]
        if not path.exists():
            raise FileNotFoundError(f"{path} is listed in {index_path} but missing: run `make gmid`")
        data = np.genfromtxt(path, delimiter=",", names=True)
        columns = {name: np.asarray(data[name], dtype=float) for name in data.dtype.names}
        return cls(columns, device, float(entry["length_um"]), float(entry["vds"]),
                   entry["corner"], float(entry["temp_c"]))

    def _falling_part(self):
        # gm/ID peaks in weak inversion and then falls with VGS. Only the falling run from the peak
        # is used, and it is cut at the first point that does not fall, so a flat or rising top end
        # never gives a second answer.
        gm_id = self.columns["gm_id"]
        start = int(np.argmax(gm_id))
        stop = start + 1
        while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
            stop += 1
        return slice(start, stop)

    @property
    def gm_id_range(self):
        gm_id = self.columns["gm_id"][self._falling]
        return float(gm_id[-1]), float(gm_id[0])

    def at_vgs(self, vgs):
        """Every column at one VGS, interpolated (log scale for current density and fT)."""
        sweep = self.columns["vgs"]
        if not sweep[0] <= vgs <= sweep[-1]:
            raise ValueError(f"VGS = {vgs:g} V is outside the table ({sweep[0]:g} to {sweep[-1]:g} V)")
        point = {}
        for name, values in self.columns.items():
            if name in LOG_COLUMNS and np.all(values > 0):
                point[name] = float(np.exp(np.interp(vgs, sweep, np.log(values))))
            else:
                point[name] = float(np.interp(vgs, sweep, values))
        point["vgs"] = float(vgs)
        return point

    def vgs_at_gm_id(self, gm_id):
        low, high = self.gm_id_range
        if not low <= gm_id <= high:
            raise ValueError(
                f"gm/ID = {gm_id:g} /V is outside what {self.device or 'the table'} reaches "
                f"above weak inversion ({low:.3g} to {high:.3g} /V)"
            )
        falling = self.columns["gm_id"][self._falling]
        sweep = self.columns["vgs"][self._falling]
        return float(np.interp(gm_id, falling[::-1], sweep[::-1]))

    def at_gm_id(self, gm_id):
        """Every column at one gm/ID on the falling part of the curve, with id_per_um, ft_hz, gm_gds and vgs."""
        point = self.at_vgs(self.vgs_at_gm_id(gm_id))
        point["gm_id"] = float(gm_id)
        return point


# Command line

def summary(root, length_um, vds, targets=(20, 15, 10, 5), ft_at=15):
    lines = [f"L = {length_um:g} um, VDS = {vds:g} V"]
    for device in DEVICES:
        table = Table.load(device, length_um, vds, root)
        densities = []
        for target in targets:
            point = table.at_gm_id(target)
            densities.append(f"{target:g}: {point['id_per_um'] * 1e6:.4g} uA/um (VGS {point['vgs']:.3f} V)")
        ft = table.at_gm_id(ft_at)["ft_hz"]
        lines.append(f"{device} [{table.corner}, {table.temp_c:g} C]")
        lines.append("  ID/W at gm/ID " + ", ".join(densities))
        lines.append(f"  fT at gm/ID {ft_at:g}: {ft / 1e9:.3g} GHz")
    return "\n".join(lines)


def numbers(text):
    return tuple(float(item) for item in text.replace(",", " ").split())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.gmid", description="gm/ID tables of the sg13_hv devices")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("build", help="sweep with ngspice and write the tables")
    sweep.add_argument("--root", default=str(ROOT))
    sweep.add_argument("--corner", default="mos_tt")
    sweep.add_argument("--temp", type=float, default=27.0)
    sweep.add_argument("--lengths", type=numbers, default=LENGTHS_UM, help="um, e.g. '0.45 1 4'")
    sweep.add_argument("--vds", type=numbers, default=VDS_V, help="V, magnitudes")
    sweep.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")

    show = commands.add_parser("summary", help="print current density and fT at a few gm/ID")
    show.add_argument("--root", default=str(ROOT))
    show.add_argument("--length", type=float, default=1.0)
    show.add_argument("--vds", type=float, default=0.8)

    args = parser.parse_args(argv)
    if args.command == "build":
        start = time.monotonic()
        index = build(args.root, args.corner, args.temp, args.lengths, args.vds, args.jobs)
        elapsed = time.monotonic() - start
        print(f"gmid: {len(index)} tables in {args.root} ({corner_name(args.corner)}, {args.temp:g} C) "
              f"in {elapsed:.1f} s")
    else:
        print(summary(args.root, args.length, args.vds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
