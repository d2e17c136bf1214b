"""Post step of the datasheet's noise bench: the largest contributors to the input noise,
named by the schematic device that each simulated device belongs to."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .post import report_whole
from .raw import read_raw

ROOT = Path(__file__).resolve().parents[2]
TOP_CELL = "meerkat_opamp"
DUT = "xdut"
MODES = ("fast", "slow")
FREQUENCIES = {"1k": 1e3, "100k": 1e5}
LARGEST = 3

MOS_CELLS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_CELLS = ("rppd", "rsil", "rhigh")

# The device contributions must add up to the total output noise power within this share.
SUM_TOLERANCE = 1e-3


# Netlists

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    cell: str
    params: dict


@dataclass(frozen=True)
class Device:
    """A leaf element of a flattened netlist, with its nets named as the extraction names them."""

    path: str
    cell: str
    nets: tuple
    params: dict


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Every .subckt of a netlist as {cell: (ports, [Element])}, names in lower case."""
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = line.replace(" = ", "=").lower().split()
        keyword = tokens[0]
        if keyword == ".subckt":
            current = cells.setdefault(tokens[1], (tuple(t for t in tokens[2:] if "=" not in t), []))
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            positional = [token for token in tokens[1:] if "=" not in token]
            if keyword.startswith("x"):
                if len(positional) < 2:
                    raise MeasurementError(f"instance {keyword} names no nodes or no subcircuit")
                current[1].append(Element(keyword, tuple(positional[:-1]), positional[-1], params))
            else:
                current[1].append(Element(keyword, tuple(positional[:2]), keyword[0], params))
    return cells


def flatten(cells, top=TOP_CELL):
    """Leaf elements below top, each net named as Magic names it (x1/n becomes x1_n)."""
    if top not in cells:
        raise MeasurementError(f"the netlist defines no subcircuit {top}")
    devices = []

    def walk(cell, path, nets):
        for element in cells[cell][1]:
            mapped = tuple(nets.get(node, "_".join(path + [node])) for node in element.nodes)
            if element.cell in cells:
                ports = cells[element.cell][0]
                if len(ports) != len(mapped):
                    raise MeasurementError(f"{'.'.join(path + [element.name])} gives {len(mapped)} nodes "
                                           f"to {element.cell}, which has {len(ports)} ports")
                walk(element.cell, path + [element.name], dict(zip(ports, mapped)))
            else:
                devices.append(Device(".".join(path + [element.name]), element.cell, mapped, element.params))

    ports = cells[top][0]
    walk(top, [], {port: port for port in ports})
    return devices


def spice_length(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    text = text.strip().lower()
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def mos_key(device):
    drain, gate, source, bulk = device.nets
    return (device.cell, gate, frozenset((drain, source)), bulk, round(spice_length(device.params["l"]) * 1e9))


def schematic_label(path, cells, top=TOP_CELL):
    """xsum.xm8 becomes meerkat_summing XM8."""
    parts = path.split(".")
    cell = top
    for part in parts[:-1]:
        cell = next(element.cell for element in cells[cell][1] if element.name == part)
    return f"{cell} {parts[-1].upper()}"


def device_names(simulated, schematic):
    """Schematic device of each simulated device path, as {path: name}.

    MOS fingers are matched by gate, drain and source (either way round), bulk and length.
    Resistor pieces joined by nets that the schematic does not name are one resistor, matched
    by the schematic nets at its ends. A device with every terminal on one net is a dummy.
    Any other element keeps its own name.
    """
    nets = {net for device in schematic for net in device.nets}
    by_key = {}
    for device in schematic:
        if device.cell in MOS_CELLS:
            by_key.setdefault(("mos",) + mos_key(device), []).append(device.path)
        elif device.cell in RESISTOR_CELLS:
            by_key.setdefault(("resistor", device.cell, frozenset(device.nets[:2])), []).append(device.path)

    names = {}
    pieces = [device for device in simulated if device.cell in RESISTOR_CELLS]
    group = {device.path: device.path for device in pieces}

    def root(path):
        while group[path] != path:
            path = group[path]
        return path

    by_net = {}
    for device in pieces:
        for net in device.nets[:2]:
            if net not in nets:
                by_net.setdefault(net, []).append(device.path)
    for joined in by_net.values():
        for path in joined[1:]:
            group[root(path)] = root(joined[0])
    ends = {}
    for device in pieces:
        ends.setdefault(root(device.path), set()).update(net for net in device.nets[:2] if net in nets)

    for device in simulated:
        if device.cell in MOS_CELLS:
            if len(set(device.nets)) == 1:
                names[device.path] = "dummy"
                continue
            key = ("mos",) + mos_key(device)
        elif device.cell in RESISTOR_CELLS:
            key = ("resistor", device.cell, frozenset(ends[root(device.path)]))
        else:
            names[device.path] = device.path
            continue
        if key not in by_key:
            raise MeasurementError(f"{device.path} ({device.cell} on {', '.join(device.nets)}) "
                                   "matches no schematic device")
        names[device.path] = "+".join(by_key[key])
    return names


# Noise contributions

def element_name(element, names):
    """Schematic name of a noise element of the simulation.

    n.xdut.x183.nsg13_hv_nmos is the device inside the kit subcircuit of instance x183 of the
    macro, and takes that instance's name from names; an element outside the macro is the
    testbench's own.
    """
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) < 2 or parts[0] != DUT:
        return parts[0] + " (testbench)"
    for inside in (parts[1:], parts[1:-1]):
        path = ".".join(inside)
        if path in names:
            return names[path]
    raise MeasurementError(f"noise element {element} is no device of the simulated netlist")


def element_powers(data):
    """Output noise power density of each noise element (V^2/Hz, one row a frequency), and the
    total. Each element's own vector holds the root sum of squares of its generators, whose
    names extend it with an underscore."""
    names = data.names
    if "onoise_spectrum" not in data:
        raise MeasurementError("the plot holds no onoise_spectrum, so it is not a noise density plot")
    candidates = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not candidates:
        raise MeasurementError("the plot holds no device contributions; run noise with one point a summary")

    def is_generator(name):
        parts = name.split("_")
        return any("_".join(parts[:cut]) in candidates for cut in range(2, len(parts)))

    elements = {name[len("onoise_"):]: data.values[:, names.index(name)].real ** 2
                for name in candidates if not is_generator(name)}
    total = data["onoise_spectrum"].real ** 2
    found = np.sum(list(elements.values()), axis=0)
    mismatch = np.max(np.abs(found / total - 1))
    if mismatch > SUM_TOLERANCE:
        raise MeasurementError(f"the device contributions add up to {found / total} of the output noise power")
    return elements, total


def contributors(data, names):
    """Share of the noise power of each schematic device at each frequency of FREQUENCIES,
    largest first, as {label: [(name, share), ...]}."""
    frequency = data.scale.real
    elements, total = element_powers(data)
    power = {}
    for element, density in elements.items():
        name = element_name(element, names)
        power[name] = power.get(name, 0) + density

    result = {}
    for label, wanted in FREQUENCIES.items():
        index = np.flatnonzero(np.isclose(frequency, wanted, rtol=1e-6))
        if index.size != 1:
            raise MeasurementError(f"the sweep has no point at {wanted:g} Hz")
        shares = [(name, float(value[index[0]] / total[index[0]])) for name, value in power.items()]
        result[label] = sorted(shares, key=lambda entry: -entry[1])
    return result


def noise_figures(folder, spice_dir):
    schematic_cells = read_subcircuits("\n".join(path.read_text() for path in sorted(Path(spice_dir).glob("*.spice"))))
    if not schematic_cells:
        raise MeasurementError(f"no subcircuits in {spice_dir}")
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing")
    schematic = flatten(schematic_cells)
    names = device_names(flatten(read_subcircuits(netlist.read_text())), schematic)
    paths = {device.path for device in schematic}

    def describe(name):
        parts = name.split("+")
        if all(part in paths for part in parts):
            return " + ".join(schematic_label(part, schematic_cells) for part in parts)
        return name

    figures, lines = {}, []
    for mode in MODES:
        path = Path(folder) / f"noise_{mode}.raw"
        try:
            found = contributors(read_raw(path, repeated_names=True), names)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        for label, shares in found.items():
            top = shares[:LARGEST]
            described = []
            for name, share in top:
                word = name.split(" ")[0].replace(".", "_").replace("+", "_")
                figures[f"share_{label}_{mode}_{word}_pct"] = 100 * share
                described.append(f"{name} ({describe(name)}) {100 * share:.1f} %")
            lines.append(f"largest contributors at {label}Hz, {mode} mode: " + ", ".join(described))
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meerkat.noise", description=__doc__)
    parser.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--spice-dir", default=str(ROOT / "spice"), help="the schematic netlists")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")

    # A contributor that can't be named voids the run, rather than leaving a figure out.
    return report_whole("meerkat.noise", lambda run: noise_figures(run, args.spice_dir), folder)

if __name__ == "__main__":
    sys.exit(main())
