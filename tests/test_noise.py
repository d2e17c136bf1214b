import numpy as np
import pytest

from meerkat.errors import MeasurementError
from meerkat.noise import contributors, device_names, flatten, main, read_subcircuits
from meerkat.raw import read_raw

SCHEMATIC = """\
* a block and the top cell
.subckt blk A B G VDD VSS
XM1 A G VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XM2 B G VSS VSS sg13_hv_nmos w=4u l=2u
XM3 B A N1 VDD sg13_hv_pmos w=2u
+ l=1u
XR1 N1 VDD VSS rppd w=0.5u l=20u
.ends blk
.subckt meerkat_opamp A B G VDD VSS
XBLK A B G VDD VSS blk
.ends meerkat_opamp
"""

# Fingers of XM1 with drain and source either way round, XR1 in two pieces, a dummy and a
# wiring capacitor, as Magic writes them.
EXTRACTED = """\
* meerkat_opamp, extracted by Magic
.subckt meerkat_opamp A B G VDD VSS
X0 A G VSS VSS sg13_hv_nmos ad=1p w=2u l=1u pre_layout=0
X1 VSS G A VSS sg13_hv_nmos w=2u l=1u pre_layout=0
X2 B G VSS VSS sg13_hv_nmos w=4u l=2u pre_layout=0
X3 B A xblk_n1 VDD sg13_hv_pmos w=2u l=1u pre_layout=0
X4 xblk_n1 net_7_12 VSS rppd l=10u w=0.5u b=0
X5 net_7_12 VDD VSS rppd l=10u w=0.5u b=0
X6 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u pre_layout=0
Cw0 A B 1e-15
.ends
"""


def names_of(extracted=EXTRACTED):
    return device_names(flatten(read_subcircuits(extracted)), flatten(read_subcircuits(SCHEMATIC)))


def test_fingers_and_pieces_take_their_schematic_names():
    names = names_of()
    assert names["x0"] == names["x1"] == "xblk.xm1"
    assert names["x2"] == "xblk.xm2"
    assert names["x3"] == "xblk.xm3"
    assert names["x4"] == names["x5"] == "xblk.xr1"
    assert names["x6"] == "dummy"
    assert names["cw0"] == "cw0"


def test_the_schematic_names_itself():
    names = device_names(flatten(read_subcircuits(SCHEMATIC)), flatten(read_subcircuits(SCHEMATIC)))
    assert {path: name for path, name in names.items()} == {
        "xblk.xm1": "xblk.xm1", "xblk.xm2": "xblk.xm2", "xblk.xm3": "xblk.xm3", "xblk.xr1": "xblk.xr1"}


@pytest.mark.parametrize("line", ["X7 A G VDD VSS sg13_hv_nmos w=1u l=1u", "X7 A G VSS VSS sg13_hv_nmos w=1u l=4u",
                                  "X7 B net_9 VSS rppd l=5u w=0.5u"])
def test_a_device_with_no_schematic_match_fails(line):
    with pytest.raises(MeasurementError, match="matches no schematic device"):
        names_of(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_missing_top_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        flatten(read_subcircuits(EXTRACTED.replace("meerkat_opamp", "other")))


# A density plot as ngspice writes it with one point a summary: each element's vector is the
# root sum of squares of its generators, some of which share a name or hold spaces.
FREQUENCY = np.array([1e3, 1e4, 1e5])
ELEMENTS = {
    # element: generators (V/rtHz at OUT) at the three frequencies
    "n.xdut.x0.nsg13_hv_nmos": {"flicker": [4e-8, 1.2e-8, 4e-9], "idid": [1e-9, 1e-9, 1e-9]},
    "n.xdut.x1.nsg13_hv_nmos": {"flicker": [4e-8, 1.2e-8, 4e-9], "idid": [1e-9, 1e-9, 1e-9]},
    "n.xdut.x2.nsg13_hv_nmos": {"flicker": [3e-8, 1e-8, 3e-9], "idid": [2e-9, 2e-9, 2e-9]},
    "n.xdut.x3.nsg13_hv_pmos": {"flicker": [1e-8, 3e-9, 1e-9], "idid": [6e-9, 6e-9, 6e-9]},
    "n.xdut.x4.nr1": {"body thermal noise": [1e-9, 1e-9, 1e-9], "body 1/f noise": [1e-10, 0, 0]},
    "n.xdut.x5.nr1": {"body thermal noise": [1e-9, 1e-9, 1e-9], "body 1/f noise": [1e-10, 0, 0]},
    "n.xdut.x6.nsg13_hv_nmos": {"flicker": [0, 0, 0]},
    "rinp": {"thermal": [4e-9, 4e-9, 4e-9], "1overf": [0, 0, 0]},
}


def noise_vectors(elements=ELEMENTS, total_scale=1.0):
    names, columns = ["frequency"], [FREQUENCY]
    total = np.zeros(3)
    for element, generators in elements.items():
        own = np.sqrt(sum(np.array(values) ** 2 for values in generators.values()))
        total += own ** 2
        names.append(f"onoise_{element}")
        columns.append(own)
        for generator, values in generators.items():
            names.append(f"onoise_{element}_{generator}")
            columns.append(np.array(values, dtype=float))
            if generator == "flicker":
                # PSP names two of its generators alike
                names.append(f"onoise_{element}_{generator}")
                columns.append(np.zeros(3))
    names.append("inoise_spectrum")
    columns.append(np.sqrt(total))
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total) * total_scale)
    return names, columns


def write_noise_raw(path, **options):
    names, columns = noise_vectors(**options)
    header = ["Title: * test noise", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def expected_shares(index):
    power = {}
    names = {"x0": "xblk.xm1", "x1": "xblk.xm1", "x2": "xblk.xm2", "x3": "xblk.xm3", "x4": "xblk.xr1",
             "x5": "xblk.xr1", "x6": "dummy"}
    for element, generators in ELEMENTS.items():
        parts = element.split(".")
        name = names[parts[2]] if len(parts) > 2 else "rinp (testbench)"
        power[name] = power.get(name, 0) + sum(values[index] ** 2 for values in generators.values())
    total = sum(power.values())
    return {name: value / total for name, value in power.items()}


def test_shares_by_schematic_device(tmp_path):
    write_noise_raw(tmp_path / "noise.raw")
    found = contributors(read_raw(tmp_path / "noise.raw", repeated_names=True), names_of())
    for label, index in (("1k", 0), ("100k", 2)):
        expected = expected_shares(index)
        shares = dict(found[label])
        assert shares == pytest.approx(expected, rel=1e-9)
        assert [name for name, _ in found[label]] == sorted(expected, key=lambda name: -expected[name])
    # the summed fingers lead at 1 kHz, the pMOS thermal noise and rinp move up at 100 kHz
    assert found["1k"][0][0] == "xblk.xm1"
    assert found["1k"][0][1] == pytest.approx(2 * (1.6e-15 + 1e-18) / sum(
        sum(values[0] ** 2 for values in generators.values()) for generators in ELEMENTS.values()), rel=1e-9)
    assert [name for name, _ in found["100k"][:2]] == ["xblk.xm3", "xblk.xm1"]


def test_contributions_that_miss_the_total_fail(tmp_path):
    write_noise_raw(tmp_path / "noise.raw", total_scale=1.1)
    with pytest.raises(MeasurementError, match="add up"):
        contributors(read_raw(tmp_path / "noise.raw", repeated_names=True), names_of())


def test_unknown_element_fails(tmp_path):
    elements = dict(ELEMENTS, **{"n.xdut.x9.nsg13_hv_nmos": {"flicker": [1e-9, 1e-9, 1e-9]}})
    write_noise_raw(tmp_path / "noise.raw", elements=elements)
    with pytest.raises(MeasurementError, match="x9"):
        contributors(read_raw(tmp_path / "noise.raw", repeated_names=True), names_of())


def test_repeated_names_need_the_option(tmp_path):
    write_noise_raw(tmp_path / "noise.raw")
    with pytest.raises(ValueError, match="listed twice"):
        read_raw(tmp_path / "noise.raw")


def write_run(folder):
    spice = folder / "spice"
    spice.mkdir()
    (spice / "blocks.spice").write_text(SCHEMATIC)
    run = folder / "run"
    run.mkdir()
    (run / "cells.spice").write_text(EXTRACTED)
    for mode in ("fast", "slow"):
        write_noise_raw(run / f"noise_{mode}.raw")
    return spice, run


def test_main_prints_the_three_largest(tmp_path, capsys):
    spice, run = write_run(tmp_path)
    assert main([str(run), "--spice-dir", str(spice)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().split("\n") if " = " in line)
    expected = expected_shares(0)
    assert float(figures["share_1k_fast_xblk_xm1_pct"]) == pytest.approx(100 * expected["xblk.xm1"], rel=1e-3)
    assert len([name for name in figures if name.startswith("share_1k_slow_")]) == 3
    assert "share_100k_fast_rinp_pct" in figures
    assert "xblk.xm1 (blk XM1)" in out


def test_main_fails_without_the_netlist_or_a_raw_file(tmp_path, capsys):
    spice, run = write_run(tmp_path)
    (run / "noise_slow.raw").unlink()
    assert main([str(run), "--spice-dir", str(spice)]) == 1
    assert "noise_slow.raw" in capsys.readouterr().err
    (run / "cells.spice").unlink()
    assert main([str(run), "--spice-dir", str(spice)]) == 1
