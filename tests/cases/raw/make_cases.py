"""Writes the raw-file test cases; the tests call it, and by hand: python make_cases.py FOLDER."""

import sys
from pathlib import Path

import numpy as np

TITLE = "rc lowpass, written by make_cases.py in tests/cases/raw"
RESISTANCE = 1e3
POLE_HZ = 1e3
TAU = 1e-3


def ac_plot():
    freq = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    v_out = 1 / (1 + 1j * freq / POLE_HZ)
    columns = [freq.astype(complex), np.ones_like(v_out), v_out, -(1 - v_out) / RESISTANCE]
    variables = [("frequency", "frequency grid=3"), ("v(in)", "voltage"),
                 ("v(out)", "voltage"), ("i(v1)", "current")]
    return "AC Analysis", variables, np.column_stack(columns)


def tran_plot():
    time = np.arange(6) * TAU
    decay = np.exp(-time / TAU)
    columns = [time, np.ones_like(time), 1 - decay, -decay / RESISTANCE]
    variables = [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage"),
                 ("i(v1)", "current")]
    return "Transient Analysis", variables, np.column_stack(columns)


def header(plotname, variables, table, flags=None, skip=()):
    kind = "complex" if np.iscomplexobj(table) else "real"
    lines = [
        f"Title: {TITLE}",
        f"Plotname: {plotname}",
        f"Flags: {flags or kind}",
        f"No. Variables: {len(variables)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{label}" for index, (name, label) in enumerate(variables)]
    return "".join(line + "\n" for line in lines if line.split(":")[0] not in skip)


def number(value, is_complex):
    if is_complex:
        return f"{value.real:.15e},{value.imag:.15e}"
    return f"{value:.15e}"


def ascii_plot(plotname, variables, table, batch=False, **options):
    # The interactive write command indents the point index and ends each point with a
    # blank line, while batch mode (ngspice -r) puts the index at the start of the line.
    is_complex = np.iscomplexobj(table)
    text = header(plotname, variables, table, **options) + "Values:\n"
    for point, row in enumerate(table):
        cells = [number(value, is_complex) for value in row]
        if batch:
            text += f"{point}\t\t{cells[0]}\n" + "".join(f"\t{cell}\n" for cell in cells[1:])
        else:
            text += f" {point}" + "".join(f"\t{cell}\n" for cell in cells) + "\n"
    return text.encode("latin-1")


def binary_plot(plotname, variables, table):
    if np.iscomplexobj(table):
        data = np.column_stack([table.real, table.imag]).reshape(len(table), 2, -1)
        data = data.transpose(0, 2, 1)
    else:
        data = table
    body = np.ascontiguousarray(data, dtype="<f8").tobytes()
    return header(plotname, variables, table).encode("latin-1") + b"Binary:\n" + body


def cases():
    ac = ac_plot()
    tran = tran_plot()
    ac_text = ascii_plot(*ac)
    ac_lines = ac_text.splitlines(keepends=True)
    tran_text = ascii_plot(*tran)
    ac_bytes = binary_plot(*ac)
    return {
        "ac_ascii.raw": ac_text,
        "ac_binary.raw": ac_bytes,
        "tran_ascii.raw": tran_text,
        "tran_binary.raw": binary_plot(*tran),
        "two_plots_ascii.raw": ascii_plot(*ac, batch=True) + ascii_plot(*tran, batch=True),
        "two_plots_binary.raw": ac_bytes + binary_plot(*tran),
        "truncated_binary.raw": ac_bytes[:-8],
        "truncated_ascii.raw": b"".join(ac_lines[:-3]),
        "garbled.raw": tran_text.replace(b"\t8.646647167633873e-01", b"\t8.6466471676e-0x1"),
        "no_points.raw": ascii_plot(*tran, skip=("No. Points",)),
        "unknown_flag.raw": ascii_plot(*tran, flags="real log"),
    }


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, blob in cases().items():
        (folder / name).write_bytes(blob)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python make_cases.py FOLDER")
    write_cases(sys.argv[1])
