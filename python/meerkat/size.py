"""Sizing report of meerkat_opamp: gm/ID targets against the simulated operating point."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import gmid
from .errors import MeasurementError
from .noise import logical_lines
from .design import width
from .plan import STACK, TARGETS

SPICE_DIR = Path("spice")
TOP_CELL = "meerkat_opamp"
RUN_ROOT = Path("build/size")
MODES = ("fast", "slow")

IBIAS = 5e-6
RAIL_OFFSET = 0.3
TABLE_VDS = 0.8
MARGIN_FLOOR = 0.1

# A device below this share of its design current is taken as off.
OFF_SHARE = 0.05

OUTPUT_DEVICES = ("xout.xm2", "xout.xm4", "xout.xm3", "xout.xm7")
OP_PARAMS = ("ids", "gm", "vds", "vdss", "vgs", "sdint")

# Stack devices that have no target of their own are judged against the device whose current they carry.
PARTNERS = {"xin.xm5": "xin.xm4", "xbias.xma4": "xbias.xma3", "xbias.xmb4": "xbias.xmb3"}
EXTRA_ROLES = {"xin.xm5": "n tail", "xbias.xma4": "VABP stack sink", "xbias.xmb4": "VABN stack source"}

BRANCHES = (
    ("tail", ("xin.xm0",)),
    ("p pair total", ("xin.xm1", "xin.xm2")),
    ("n pair total", ("xin.xm7", "xin.xm8")),
    ("current switch", ("xin.xm3",)),
    ("top source", ("xsum.xm0",)),
    ("top source", ("xsum.xm1",)),
    ("top cascode", ("xsum.xm2",)),
    ("top cascode", ("xsum.xm3",)),
    ("bottom sink", ("xsum.xm8",)),
    ("bottom sink", ("xsum.xm9",)),
    ("bottom cascode", ("xsum.xm6",)),
    ("bottom cascode", ("xsum.xm7",)),
    ("class-AB control pMOS", ("xout.xm0",)),
    ("class-AB control nMOS", ("xout.xm1", "xout.xm12")),
    ("output pMOS", ("xout.xm2", "xout.xm4")),
    ("output nMOS", ("xout.xm3", "xout.xm7")),
)

# Input pairs, shown at the ends of the input range at the corners where the pairs lose headroom
PAIRS = (("p pair", "VSD", ("xin.xm1", "xin.xm2")), ("n pair", "VDS", ("xin.xm7", "xin.xm8")))
PAIR_CORNERS = ("ss_cold", "ff_hot")
END_OFFSET = 0.031

# class-AB references: output replica, control replica, current source
AB_STACKS = (
    ("VABP", ("xbias.xma0", "xbias.xma3", "xbias.xma4")),
    ("VABN", ("xbias.xmb0", "xbias.xmb3", "xbias.xmb4")),
)


class SizeError(RuntimeError):
    """A sizing step that cannot give a trustworthy number."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp_c: float

    def describe(self):
        return f"{self.mos}, {self.res}, {self.cap}, {self.temp_c:g} C, VDD {self.vdd:g} V"


TYPICAL = Corner("tt", "mos_tt", "res_typ", "cap_typ", 3.3, 27)
EXTREMES = (
    Corner("ss_cold", "mos_ss", "res_wcs", "cap_wcs", 2.7, -40),
    Corner("ss_hot", "mos_ss", "res_wcs", "cap_wcs", 2.7, 105),
    Corner("ff_hot", "mos_ff", "res_bcs", "cap_bcs", 3.6, 105),
)


@dataclass(frozen=True)
class Point:
    """One follower operating point: input level and the far end of the load."""

    name: str
    corner: Corner
    vin: float
    load_to: float


# Drawn sizes

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix, e.g. 0.45u or 2meg."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SCALE[match[2]]


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    params: dict
    source: str


def _logical_lines(path):
    try:
        return logical_lines(Path(path).read_text())
    except MeasurementError as error:
        raise ValueError(f"{path}: {error}") from None


def read_cells(paths):
    """Subcircuit instances of every .subckt in paths, as {cell: {instance: Instance}}."""
    cells = {}
    for path in paths:
        cell = None
        for line in _logical_lines(path):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                cell = tokens[1].lower()
                cells[cell] = {}
            elif keyword == ".ends":
                cell = None
            elif cell is not None and keyword.startswith("x"):
                params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
                positional = [token.lower() for token in tokens[1:] if "=" not in token]
                if not positional:
                    raise ValueError(f"{path}: instance {tokens[0]} names no subcircuit")
                cells[cell][keyword] = Instance(keyword, tuple(positional[:-1]), positional[-1],
                                                params, str(path))
    return cells


@dataclass(frozen=True)
class Drawn:
    device: str
    width_um: float
    length_um: float
    fingers: int


def drawn_size(cells, path, top=TOP_CELL):
    """Total drawn W and L (um) of a device given by its instance path below top, e.g. xin.xm1.

    Fingers split W without changing it, while a multiplier m adds whole copies.
    """
    cell = top.lower()
    parts = path.lower().split(".")
    for depth, part in enumerate(parts):
        if cell not in cells:
            raise KeyError(f"{path}: cell {cell} is not defined in the netlist")
        if part not in cells[cell]:
            raise KeyError(f"{path}: no instance {part} in {cell}")
        instance = cells[cell][part]
        cell = instance.cell
        if depth < len(parts) - 1 and cell in gmid.DEVICES:
            raise KeyError(f"{path}: {part} is a {cell}, not a subcircuit")

    if instance.cell not in gmid.DEVICES:
        raise KeyError(f"{path} is a {instance.cell}, not one of {', '.join(gmid.DEVICES)}")
    for name in ("w", "l"):
        if name not in instance.params:
            raise ValueError(f"{path} in {instance.source} has no {name}=")
    multiplier = spice_number(instance.params.get("m", "1"))
    fingers = spice_number(instance.params.get("ng", "1"))
    return Drawn(
        instance.cell,
        spice_number(instance.params["w"]) * multiplier * 1e6,
        spice_number(instance.params["l"]) * 1e6,
        int(fingers),
    )


# Widths from the tables

def table_biases(device, length_um, root):
    """VDS values (V) of the tables of device at length_um under root."""
    device = gmid.device_name(device)
    index_path = Path(root) / "index.csv"
    if not index_path.exists():
        raise FileNotFoundError(f"no gm/ID tables in {root}: run `make gmid` first")
    with open(index_path, newline="") as handle:
        biases = sorted(
            float(row["vds"]) for row in csv.DictReader(handle)
            if row["device"] == device and math.isclose(float(row["length_um"]), length_um, abs_tol=1e-6)
        )
    if not biases:
        raise KeyError(f"no {device} table at L = {length_um:g} um in {root}; "
                       "add the length to the sweep and run `make gmid`")
    return biases


def nearest_table(device, length_um, root=gmid.ROOT, vds=TABLE_VDS):
    """Table of device at length_um whose VDS is nearest to vds."""
    nearest = min(table_biases(device, length_um, root), key=lambda value: (abs(value - vds), value))
    return gmid.Table.load(device, length_um, nearest, root)


def table_width(device, length_um, gm_id, current, root=gmid.ROOT, vds=TABLE_VDS):
    """W (um) that carries current (A) at gm_id, read at the table VDS nearest to vds.

    Returns the width and the table used.
    """
    table = nearest_table(device, length_um, root, vds)
    return width(current, table.at_gm_id(gm_id)["id_per_um"]), table


def design_current(target, mode):
    return target.current * (target.slow_ratio if mode == "slow" else 1.0)


# Decks

def device_vector(path, device, param):
    return f"@n.xdut.{path}.n{device}[{param}]"


def deck(point, mode, spice_files, pdk_root, devices, values_name):
    """Follower deck of meerkat_opamp that prints every wanted op value to values_name.

    devices maps instance paths to sg13_hv device names.
    """
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    corner = point.corner
    mode_level = corner.vdd if mode == "fast" else 0
    lines = [
        f"* meerkat_opamp follower, {point.name}, {mode} mode",
        f".lib {models / 'cornerMOShv.lib'} {corner.mos}",
        f".lib {models / 'cornerRES.lib'} {corner.res}",
        f".lib {models / 'cornerCAP.lib'} {corner.cap}",
        *(f".include {Path(path).resolve()}" for path in spice_files),
        f".temp {corner.temp_c:g}",
        "",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Ven en 0 {corner.vdd:g}",
        f"Vmode mode 0 {mode_level:g}",
        f"I1 0 ibias {IBIAS:g}",
        f"Vin in 0 {point.vin:.6g}",
        "Rin in inp 1k",
        "Rfb out inn 1k",
        "Rload out far 10k",
        "Cload out far 20p",
        f"Vfar far 0 {point.load_to:.6g}",
        f"Xdut inp inn out en mode ibias vdd 0 {TOP_CELL}",
        "",
        # The same operating-point aids as the AC benches, shunts and a start at the input level.
        # The closed follower at ss_cold in slow mode also needs a smaller gmin to converge.
        ".options reltol=1e-4 method=gear rshunt=1e12 gmin=1e-15",
        f".nodeset v(out)={point.vin:.6g} v(inn)={point.vin:.6g}",
        "",
        ".control",
        "set rndseed=1",
        "op",
        f"print v(out) v(inp) i(vdd) @i1[current] > {values_name}",
    ]
    for path, device in devices.items():
        vectors = " ".join(device_vector(path, device, param) for param in OP_PARAMS)
        lines.append(f"print {vectors} >> {values_name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(path):
    """Values written by ngspice print, as {vector: float}."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise SizeError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SizeError(f"{path}:{number}: {name.strip()} is {value}")
        values[name.strip().lower()] = value
    return values


# Operating points

@dataclass(frozen=True)
class DeviceOp:
    ids: float
    gm: float
    vds: float
    vdss: float
    vgs: float
    reversed: bool

    @property
    def gm_id(self):
        return self.gm / self.ids

    @property
    def margin(self):
        return self.vds - self.vdss


class OperatingPoint:
    def __init__(self, point, values, devices):
        self.point = point
        self.values = values
        self.devices = devices

    def _get(self, name):
        if name not in self.values:
            raise SizeError(f"{self.point.name}: ngspice printed no value for {name}")
        return self.values[name]

    @property
    def vout(self):
        return self._get("v(out)")

    @property
    def supply_current(self):
        # I1 drives its 5 uA into the IBIAS pin, and i(vdd) is negative while the pin draws current.
        return -self._get("i(vdd)") + self._get("@i1[current]")

    def device(self, path):
        if path not in self.devices:
            raise SizeError(f"{path} was not probed")
        # PSP reports ids, vds, vgs and vdss in the device's own polarity, so a pMOS reads
        # positive like an nMOS, and sdint is -1 where the model has swapped source and drain.
        device = self.devices[path]
        get = {param: self._get(device_vector(path, device, param)) for param in OP_PARAMS}
        return DeviceOp(get["ids"], get["gm"], get["vds"], get["vdss"], get["vgs"], get["sdint"] < 0)


def simulate(point, mode, run_dir, spice_files, pdk_root, devices):
    deck_path = run_dir / f"{point.name}.cir"
    values_path = run_dir / f"{point.name}.values"
    log_path = run_dir / f"{point.name}.log"
    values_path.unlink(missing_ok=True)
    deck_path.write_text(deck(point, mode, spice_files, pdk_root, devices, values_path.name))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                    stdout=log, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise SizeError("ngspice is not on the PATH") from None

    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in log_text or not values_path.exists():
        raise SizeError(f"{point.name}: the op of {deck_path} failed (exit {result.returncode}), see {log_path}")
    return OperatingPoint(point, read_values(values_path), devices)


def run_points(points, mode, run_dir, spice_files, pdk_root, devices, jobs=2):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {point.name: pool.submit(simulate, point, mode, run_dir, spice_files, pdk_root, devices)
                   for point in points}
        return {name: future.result() for name, future in futures.items()}


def follower_points(corner, prefix):
    """Output at mid-supply and near either rail, load returned to VDD/2."""
    middle = corner.vdd / 2
    return {
        "mid": Point(f"{prefix}_mid", corner, middle, middle),
        "low": Point(f"{prefix}_low", corner, RAIL_OFFSET, middle),
        "high": Point(f"{prefix}_high", corner, corner.vdd - RAIL_OFFSET, middle),
    }


def end_points(corner, prefix):
    """Follower input at either rail and 31 mV inside it, load returned to VDD/2."""
    middle = corner.vdd / 2
    levels = {"0": 0.0, "31m": END_OFFSET, "vdd-31m": corner.vdd - END_OFFSET, "vdd": corner.vdd}
    return {key: Point(f"{prefix}_in_{key}", corner, vin, middle) for key, vin in levels.items()}


# Text tables

def text_table(headers, rows, indent="  "):
    """Aligned plain-text table; columns whose cells read as numbers are right-aligned."""
    rows = [[str(cell) for cell in row] for row in rows]
    columns = list(zip(headers, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    numeric = [all(_is_number(cell) for cell in column[1:]) and len(column) > 1 for column in columns]

    def line(cells):
        parts = [cell.rjust(size) if right else cell.ljust(size)
                 for cell, size, right in zip(cells, widths, numeric)]
        return (indent + "  ".join(parts)).rstrip()

    rule = indent + "  ".join("-" * size for size in widths)
    return "\n".join([line(headers), rule, *(line(row) for row in rows)])


def _is_number(cell):
    return bool(re.match(r"^[+-]?\d", cell)) or cell in ("off", "-")


def _micro(value):
    return f"{value * 1e6:.3f}"


def _margin(op, floor=MARGIN_FLOOR):
    text = f"{op.margin:.3f}"
    if op.reversed:
        text += " rev"
    elif op.margin < floor:
        text += " <"
    return text


# Report

class Report:
    def __init__(self, mode, gmid_root, spice_dir=SPICE_DIR, run_root=RUN_ROOT, jobs=2):
        self.mode = mode
        self.gmid_root = Path(gmid_root)
        self.spice_files = sorted(Path(spice_dir).glob("*.spice"))
        if not self.spice_files:
            raise SizeError(f"no .spice files in {spice_dir}")
        self.run_dir = Path(run_root) / mode
        self.jobs = jobs
        self.cells = read_cells(self.spice_files)
        self.targets = {target.path: target for target in TARGETS}

        paths = [target.path for target in TARGETS] + list(STACK) + list(OUTPUT_DEVICES)
        self.drawn = {path: drawn_size(self.cells, path) for path in dict.fromkeys(paths)}
        self.devices = {path: drawn.device for path, drawn in self.drawn.items()}
        for target in TARGETS:
            if self.devices[target.path] != gmid.device_name(target.kind):
                raise SizeError(f"{target.path} is drawn as {self.devices[target.path]}, "
                                f"the target says {target.kind}")

    def reference_current(self, path):
        return design_current(self.targets[PARTNERS.get(path, path)], self.mode)

    def is_off(self, path, op):
        # a device parked in this mode has no design current and counts as off
        reference = self.reference_current(path)
        return reference == 0 or op.device(path).ids < OFF_SHARE * reference

    def role(self, path):
        return self.targets[path].role if path in self.targets else EXTRA_ROLES[path]

    def table_widths(self):
        """W from the tables for every target, in TARGETS order, with the table used."""
        widths = {}
        for target in TARGETS:
            drawn = self.drawn[target.path]
            computed, table = table_width(target.kind, drawn.length_um, target.gm_id,
                                          design_current(target, self.mode), self.gmid_root)
            if table.corner != TYPICAL.mos or not math.isclose(table.temp_c, TYPICAL.temp_c):
                raise SizeError(f"the tables in {self.gmid_root} are {table.corner} at {table.temp_c:g} C, "
                                f"the sizing needs {TYPICAL.mos} at {TYPICAL.temp_c:g} C")
            widths[target.path] = (computed, table)
        return widths

    def run(self, pdk_root):
        # Tables are read first, so a missing one stops the report before any simulation.
        widths = self.table_widths()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(gmid.spiceinit(pdk_root))

        # Points
        typical = follower_points(TYPICAL, "tt")
        quiet = {
            "low": Point("tt_quiet_low", TYPICAL, RAIL_OFFSET, RAIL_OFFSET),
            "mid": typical["mid"],
            "high": Point("tt_quiet_high", TYPICAL, TYPICAL.vdd - RAIL_OFFSET, TYPICAL.vdd - RAIL_OFFSET),
        }
        extremes = {corner.name: follower_points(corner, corner.name) for corner in EXTREMES}
        ends = {corner.name: end_points(corner, corner.name) for corner in EXTREMES if corner.name in PAIR_CORNERS}
        points = list(typical.values()) + [quiet["low"], quiet["high"]]
        points += [point for group in extremes.values() for point in group.values()]
        points += [point for group in ends.values() for point in group.values()]

        start = time.monotonic()
        ops = run_points(points, self.mode, self.run_dir, self.spice_files, pdk_root, self.devices, self.jobs)
        elapsed = time.monotonic() - start

        def pick(group):
            return {key: ops[point.name] for key, point in group.items()}

        sections = [
            self.header(len(points), elapsed),
            self.device_section(pick(typical), widths),
            self.branch_section(pick(quiet)),
            self.margin_section({name: pick(group) for name, group in extremes.items()}),
            self.pair_section({name: pick(group) for name, group in ends.items()}),
        ]
        return "\n\n".join(sections) + "\n"

    def header(self, runs, elapsed):
        return (
            f"meerkat_opamp sizing report, {self.mode} mode (MODE {'high' if self.mode == 'fast' else 'low'}, "
            f"EN high, IBIAS 5 uA)\n"
            f"{runs} ngspice operating points in {elapsed:.1f} s, decks and logs in {self.run_dir}\n"
            f"gm/ID tables from {self.gmid_root}"
        )

    def device_section(self, ops, widths):
        middle = ops["mid"]
        rows = []
        off = []
        for target in TARGETS:
            drawn = self.drawn[target.path]
            current = design_current(target, self.mode)
            computed, table = widths[target.path]
            op = middle.device(target.path)
            if self.is_off(target.path, middle):
                gm_id, margin = "off", "-"
                off.append(target)
            else:
                gm_id, margin = f"{op.gm_id:.1f}", _margin(op)
            rows.append([target.path, target.role, f"{drawn.length_um:g}", f"{target.gm_id:g}", gm_id,
                         _micro(current), _micro(op.ids), f"{computed:.2f}", f"{drawn.width_um:g}",
                         f"{table.vds:g}", margin])

        text = [
            f"1. Devices at the typical corner ({TYPICAL.describe()})",
            f"   follower at VIN {middle.point.vin:g} V (OUT {middle.vout:.3f} V), 20 pF and 10 kOhm to VDD/2",
            "",
            text_table(["device", "role", "L um", "gm/ID tgt", "gm/ID sim", "I des uA", "I sim uA",
                        "W table um", "W drawn um", "table VDS", "VDS-VDSsat"], rows),
        ]
        if off:
            rows = []
            for target in off:
                op_point = max((ops["low"], ops["high"]), key=lambda op: op.device(target.path).ids)
                op = op_point.device(target.path)
                conducting = not self.is_off(target.path, op_point)
                rows.append([target.path, target.role, f"{op_point.point.vin:g}", f"{target.gm_id:g}",
                             f"{op.gm_id:.1f}" if conducting else "off",
                             _micro(design_current(target, self.mode)), _micro(op.ids),
                             _margin(op) if conducting else "-"])
            text += [
                "",
                f"   Off at VIN {middle.point.vin:g} V (below {OFF_SHARE:.0%} of the design current), "
                "so shown at the common mode where they conduct:",
                "",
                text_table(["device", "role", "VIN V", "gm/ID tgt", "gm/ID sim", "I des uA", "I sim uA",
                            "VDS-VDSsat"], rows),
            ]
        text += ["", f"   W table: design current over I/W at the target gm/ID, at the device's L and the "
                     f"table VDS. VDS-VDSsat below {MARGIN_FLOOR:g} V is marked <, a reversed device rev."]
        return "\n".join(text)

    def branch_section(self, ops):
        order = ("low", "mid", "high")
        headers = ["branch", "devices"] + [f"VIN {ops[key].point.vin:g} V" for key in order]
        rows = []
        for name, paths in BRANCHES:
            values = [sum(ops[key].device(path).ids for path in paths) for key in order]
            rows.append([name, " + ".join(paths)] + [_micro(value) for value in values])
        rows.append(["supply (VDD + IBIAS)", ""] + [_micro(ops[key].supply_current) for key in order])
        rows.append(["output (V)", ""] + [f"{ops[key].vout:.3f}" for key in order])
        return "\n".join([
            f"2. Branch currents in uA against common mode ({TYPICAL.describe()})",
            "   follower, load returned to the common mode so it carries no current",
            "",
            text_table(headers, rows),
        ])

    def margin_section(self, corners):
        order = ("mid", "low", "high")
        paths = list(dict.fromkeys(list(STACK) + list(OUTPUT_DEVICES)))
        text = [
            f"3. Stack margins VDS-VDSsat in V, {self.mode} mode, load returned to VDD/2",
            f"   margins below {MARGIN_FLOOR:g} V are marked <, devices below {OFF_SHARE:.0%} "
            "of their design current are off",
        ]
        flags = {}
        for name, ops in corners.items():
            corner = ops["mid"].point.corner
            headers = ["device", "role"] + [f"OUT {key} (VIN {ops[key].point.vin:g})" for key in order]
            rows = []
            for path in paths:
                cells = []
                for key in order:
                    op = ops[key].device(path)
                    if self.is_off(path, ops[key]):
                        cells.append("off")
                        continue
                    cells.append(_margin(op))
                    if op.margin < MARGIN_FLOOR or op.reversed:
                        flags.setdefault((name, path, self.role(path)), []).append(
                            f"OUT {key} {op.margin * 1e3:.1f}" + (" rev" if op.reversed else ""))
                rows.append([path, self.role(path)] + cells)
            rows.append(["output (V)", ""] + [f"{ops[key].vout:.3f}" for key in order])
            text += ["", f"   {name}: {corner.describe()}", "", text_table(headers, rows)]

        text += ["", "   Class-AB stack headroom: VDD - |VGS| output replica - |VGS| control replica "
                     "- VDSsat current source, in V, at OUT mid", ""]
        rows = []
        for name, ops in corners.items():
            op_point = ops["mid"]
            for stack, (replica, control, source) in AB_STACKS:
                vgs_replica = op_point.device(replica).vgs
                vgs_control = op_point.device(control).vgs
                vdss_source = op_point.device(source).vdss
                headroom = op_point.point.corner.vdd - vgs_replica - vgs_control - vdss_source
                mark = " <" if headroom < MARGIN_FLOOR else ""
                if mark:
                    flags.setdefault((name, stack, "class-AB stack headroom"), []).append(
                        f"OUT mid {headroom * 1e3:.1f}")
                rows.append([name, stack, f"{op_point.point.corner.vdd:g}", f"{vgs_replica:.3f}",
                             f"{vgs_control:.3f}", f"{vdss_source:.3f}", f"{headroom:.3f}{mark}"])
        text.append(text_table(["corner", "stack", "VDD", "|VGS| replica", "|VGS| control",
                                "VDSsat source", "headroom"], rows))

        text += ["", f"   Below {MARGIN_FLOOR:g} V: {len(flags) or 'none'}"]
        if flags:
            rows = [[name, path, role, ", ".join(values)] for (name, path, role), values in flags.items()]
            text += ["", text_table(["corner", "device", "role", "margin mV"], rows)]
        return "\n".join(text)

    def pair_section(self, corners):
        text = [
            f"4. Input pairs at the ends of the input range, {self.mode} mode, follower, load returned to VDD/2",
            "   VSD of the p pair and VDS of the n pair, and each less its saturation voltage, in V;",
            f"   margins below {MARGIN_FLOOR:g} V are marked <, devices below {OFF_SHARE:.0%} of their "
            "design current are off",
        ]
        for _, _, paths in PAIRS:
            for path in paths:
                if path not in self.targets:
                    raise SizeError(f"{path} has no target in the plan, so its share of current can't be judged")
        for name, ops in corners.items():
            order = list(ops)
            headers = ["device", "pair", "figure"] + [f"VIN {ops[key].point.vin:g}" for key in order]
            rows = []
            for pair, voltage, paths in PAIRS:
                for path in paths:
                    values, margins = [], []
                    for key in order:
                        if self.is_off(path, ops[key]):
                            values.append("off")
                            margins.append("off")
                            continue
                        op = ops[key].device(path)
                        values.append(f"{op.vds:.3f}")
                        margins.append(_margin(op))
                    rows.append([path, pair, voltage] + values)
                    rows.append([path, pair, f"{voltage}-{voltage}sat"] + margins)
            rows.append(["output (V)", "", ""] + [f"{ops[key].vout:.3f}" for key in order])
            corner = ops[order[0]].point.corner
            text += ["", f"   {name}: {corner.describe()}", "", text_table(headers, rows)]
        return "\n".join(text)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.size", description="sizing report of meerkat_opamp")
    parser.add_argument("--mode", choices=MODES, default="fast")
    parser.add_argument("--gmid-root", default=str(gmid.ROOT))
    parser.add_argument("--spice-dir", default=str(SPICE_DIR))
    parser.add_argument("--run-root", default=str(RUN_ROOT))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise SizeError("PDK_ROOT is not set, it must point at the folder that holds ihp-sg13g2")
        report = Report(args.mode, args.gmid_root, args.spice_dir, args.run_root, args.jobs)
        text = report.run(pdk_root)
    except (SizeError, FileNotFoundError, KeyError, ValueError) as error:
        message = error.args[0] if error.args else repr(error)
        print(f"size: error: {message}", file=sys.stderr)
        return 1

    (report.run_dir / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
