"""Reader for ngspice raw files, binary and ASCII."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import RawFileError

_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)", re.IGNORECASE
)
_REQUIRED = {
    "title": "Title",
    "plotname": "Plotname",
    "flags": "Flags",
    "no. variables": "No. Variables",
    "no. points": "No. Points",
}


@dataclass(frozen=True, eq=False)
class RawData:
    """One plot of a raw file, indexed by lower-case variable name."""

    path: str
    title: str
    plotname: str
    is_complex: bool
    names: list
    types: list
    points: int
    values: np.ndarray

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise KeyError(
                f"{name!r} is not in plot {self.plotname!r} of {self.path}, "
                f"which holds {', '.join(self.names)}"
            )
        return self.values[:, self.names.index(key)]

    def __contains__(self, name):
        return isinstance(name, str) and name.lower() in self.names

    @property
    def scale(self):
        return self.values[:, 0]


class _Reader:
    def __init__(self, path, blob):
        self.path = path
        self.blob = blob
        self.pos = 0

    def fail(self, fault):
        raise RawFileError(self.path, fault)

    def next_line(self):
        if self.pos >= len(self.blob):
            return None
        end = self.blob.find(b"\n", self.pos)
        if end < 0:
            end = len(self.blob)
        line = self.blob[self.pos:end]
        self.pos = end + 1
        return line.decode("latin-1").rstrip("\r")

    def next_filled_line(self):
        while True:
            line = self.next_line()
            if line is None or line.strip():
                return line

    def skip_blank(self):
        while self.pos < len(self.blob) and self.blob[self.pos] in b" \t\r\n":
            self.pos += 1
        return self.pos < len(self.blob)


def read_raw_plots(path, repeated_names=False):
    """Read every plot of an ngspice raw file, in file order.

    A noise analysis with device contributions names some generators twice, so repeated_names
    lets a name stand more than once; looking it up by name then gives its first column.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "no such file") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(path, "file is empty")

    reader = _Reader(path, blob)
    plots = []
    while reader.skip_blank():
        plots.append(_read_plot(reader, len(plots) + 1, repeated_names))
    return plots


def read_raw(path, repeated_names=False):
    """Read an ngspice raw file that holds exactly one plot."""
    plots = read_raw_plots(path, repeated_names)
    if len(plots) > 1:
        names = ", ".join(plot.plotname for plot in plots)
        raise RawFileError(
            path, f"holds {len(plots)} plots ({names}), read it with read_raw_plots"
        )
    return plots[0]


def _read_plot(reader, number, repeated_names=False):
    where = f"plot {number}"

    # header up to Variables:
    header = {}
    first = True
    while True:
        line = reader.next_filled_line()
        if line is None:
            reader.fail(f"{where}: header ends without a Variables: section")
        match = _HEADER_LINE.match(line)
        if not match:
            if first and number > 1:
                reader.fail(
                    f"unexpected data after plot {number - 1} "
                    "(the data is longer than its No. Points says)"
                )
            reader.fail(f"{where}: unexpected line in header: {line[:60]!r}")
        first = False
        key = " ".join(match[1].lower().split())
        if key == "variables":
            rest = match[2]
            break
        if key in ("binary", "values"):
            reader.fail(f"{where}: {match[1]}: comes before Variables:")
        header.setdefault(key, match[2].strip())

    for key, label in _REQUIRED.items():
        if key not in header:
            reader.fail(f"{where}: header has no {label}: field")
    is_complex = _read_flags(reader, where, header["flags"])
    variables = _read_count(reader, where, "No. Variables", header["no. variables"], 1)
    points = _read_count(reader, where, "No. Points", header["no. points"], 0)
    names, types = _read_variables(reader, where, variables, rest, repeated_names)

    # data section
    line = reader.next_filled_line()
    match = _HEADER_LINE.match(line or "")
    section = match[1].lower() if match else None
    if section == "binary":
        values = _read_binary(reader, where, points, variables, is_complex)
    elif section == "values":
        values = _read_ascii(reader, where, points, variables, is_complex)
    else:
        reader.fail(f"{where}: no Binary: or Values: section after the variables")

    values.setflags(write=False)
    return RawData(
        path=str(reader.path),
        title=header["title"],
        plotname=header["plotname"],
        is_complex=is_complex,
        names=names,
        types=types,
        points=points,
        values=values,
    )


def _read_flags(reader, where, text):
    words = text.lower().split()
    for word in words:
        if word == "unpadded":
            reader.fail(f"{where}: unpadded data (vectors of unequal length) is not supported")
        if word not in ("real", "complex", "padded"):
            reader.fail(f"{where}: unknown flag {word!r}")
    kinds = [word for word in words if word in ("real", "complex")]
    if len(kinds) != 1:
        reader.fail(f"{where}: Flags: must say either real or complex, not {text!r}")
    return kinds[0] == "complex"


def _read_count(reader, where, label, text, least):
    try:
        count = int(text)
    except ValueError:
        reader.fail(f"{where}: {label}: is not a whole number ({text!r})")
    if count < least:
        reader.fail(f"{where}: {label}: must be at least {least}, not {count}")
    return count


def _read_variables(reader, where, count, rest, repeated_names=False):
    names = []
    seen = set()
    types = []
    pending = rest.strip()
    for index in range(count):
        if pending:
            line, pending = pending, ""
        else:
            line = reader.next_filled_line()
        if line is None or _HEADER_LINE.match(line):
            reader.fail(
                f"{where}: Variables: lists {index} of the {count} variables "
                "that No. Variables: gives"
            )
        # ngspice separates the fields with tabs, and a noise generator's name can hold spaces
        text = line.strip()
        words = text.split("\t") if "\t" in text else text.split()
        if len(words) < 3 or words[0].strip() != str(index) or not words[1].strip():
            reader.fail(f"{where}: bad line for variable {index}: {line.strip()!r}")
        name = words[1].strip().lower()
        if name in seen and not repeated_names:
            reader.fail(f"{where}: variable {name!r} is listed twice")
        seen.add(name)
        names.append(name)
        types.append(words[2].lower())
    return names, types


def _read_binary(reader, where, points, variables, is_complex):
    width = variables * (2 if is_complex else 1)
    need = points * width * 8
    have = len(reader.blob) - reader.pos
    if have < need:
        reader.fail(
            f"{where}: binary data is truncated, {have} bytes where "
            f"{points} points of {variables} variables need {need}"
        )

    flat = np.frombuffer(reader.blob, dtype="<f8", count=points * width, offset=reader.pos)
    reader.pos += need
    table = flat.reshape(points, width)
    if is_complex:
        return table[:, 0::2] + 1j * table[:, 1::2]
    return table.copy()


def _read_ascii(reader, where, points, variables, is_complex):
    # The section ends at the next header line or at the end of the file.
    lines = []
    while True:
        mark = reader.pos
        line = reader.next_line()
        if line is None:
            break
        if reader.pos > len(reader.blob):
            # A cut inside the last number can leave a shorter number that still parses.
            reader.fail(f"{where}: values are truncated, the last line has no line end")
        if _HEADER_LINE.match(line):
            reader.pos = mark
            break
        lines.append(line)
    tokens = " ".join(lines).split()

    stride = variables + 1
    if len(tokens) < points * stride:
        reader.fail(
            f"{where}: values are truncated, {len(tokens) // stride} complete points "
            f"where No. Points: gives {points}"
        )
    if len(tokens) > points * stride:
        reader.fail(
            f"{where}: values run past the {points} points of {variables} variables "
            "that the header gives"
        )

    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        base = point * stride
        if tokens[base] != str(point):
            reader.fail(f"{where}: expected point index {point}, found {tokens[base]!r}")
        for column in range(variables):
            token = tokens[base + 1 + column]
            parts = token.split(",")
            if len(parts) != (2 if is_complex else 1) or not all(
                _NUMBER.fullmatch(part) for part in parts
            ):
                reader.fail(
                    f"{where}: bad number {token!r} at point {point}, variable {column}"
                )
            if is_complex:
                values[point, column] = complex(float(parts[0]), float(parts[1]))
            else:
                values[point, column] = float(parts[0])
    return values
