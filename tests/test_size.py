import math
from pathlib import Path

import pytest

from meerkat import size
from meerkat.plan import Target

CASES = Path(__file__).resolve().parent / "cases"

# The synthetic table in cases/gmid reaches gm/ID 15 at VGS 0.9 V, where ID/W = 1e-7 exp(1.8) A/um.


@pytest.fixture
def cells():
    return size.read_cells([CASES / "size" / "toy.spice"])


def test_spice_numbers():
    assert size.spice_number("0.45u") == pytest.approx(0.45e-6)
    assert size.spice_number("2MEG") == pytest.approx(2e6)
    assert size.spice_number("5f") == pytest.approx(5e-15)
    assert size.spice_number("10") == 10
    with pytest.raises(ValueError):
        size.spice_number("w12")


def test_drawn_size_through_the_hierarchy(cells):
    drawn = size.drawn_size(cells, "xleaf.xm1", top="toy_top")
    assert drawn.device == "sg13_hv_pmos"
    assert drawn.width_um == pytest.approx(12)
    assert drawn.length_um == pytest.approx(0.5)
    assert drawn.fingers == 4


def test_drawn_size_reads_continuations_and_multipliers(cells):
    drawn = size.drawn_size(cells, "XLEAF.XM2", top="toy_top")
    assert drawn.device == "sg13_hv_nmos"
    assert drawn.width_um == pytest.approx(6.8)
    assert drawn.length_um == pytest.approx(1)


def test_drawn_size_refuses_what_it_cannot_read(cells):
    with pytest.raises(ValueError, match="no w="):
        size.drawn_size(cells, "xleaf.xm3", top="toy_top")
    with pytest.raises(KeyError, match="no instance xm9"):
        size.drawn_size(cells, "xleaf.xm9", top="toy_top")
    with pytest.raises(KeyError, match="not one of"):
        size.drawn_size(cells, "xleaf.xw0", top="toy_top")


def test_table_width_on_the_synthetic_table():
    computed, table = size.table_width("nmos", 1.0, 15, 20e-6, root=CASES / "gmid")
    assert table.vds == pytest.approx(0.8)
    assert computed == pytest.approx(20e-6 / (1e-7 * math.exp(1.8)), rel=1e-8)

    # only VDS 0.8 V is in the case tables, so any VDS falls back to it
    computed_far, _ = size.table_width("nmos", 1.0, 15, 20e-6, root=CASES / "gmid", vds=0.2)
    assert computed_far == pytest.approx(computed)


def test_table_width_needs_the_table():
    with pytest.raises(KeyError, match="make gmid"):
        size.table_width("nmos", 2.0, 15, 20e-6, root=CASES / "gmid")
    with pytest.raises(KeyError, match="make gmid"):
        size.table_width("pmos", 1.0, 15, 20e-6, root=CASES / "gmid")
    with pytest.raises(ValueError, match="outside"):
        size.table_width("nmos", 1.0, 30, 20e-6, root=CASES / "gmid")


def test_slow_mode_scales_the_design_current():
    target = Target("xin.xm0", "pmos", "tail", 10, 40e-6, 0.1)
    assert size.design_current(target, "fast") == pytest.approx(40e-6)
    assert size.design_current(target, "slow") == pytest.approx(4e-6)


def test_values_file_must_parse(tmp_path):
    good = tmp_path / "good.values"
    good.write_text("v(out) = 1.650015e+00\n@n.xdut.xin.xm1.nsg13_hv_pmos[ids] = 2.117501e-05\n")
    values = size.read_values(good)
    assert values["@n.xdut.xin.xm1.nsg13_hv_pmos[ids]"] == pytest.approx(2.117501e-05)

    bad = tmp_path / "bad.values"
    bad.write_text("v(out) = 1.65\nError: no such vector\n")
    with pytest.raises(size.SizeError, match="bad.values:2"):
        size.read_values(bad)


def pair_values(report, point, pair_on, vds):
    """Operating-point values of one end point: the conducting pair at 20 uA a device."""
    values = {"v(out)": point.vin, "i(vdd)": -1e-4, "@i1[current]": 5e-6}
    for pair, _, paths in size.PAIRS:
        for offset, path in enumerate(paths):
            on = pair == pair_on
            device = report.devices[path]
            get = {"ids": 20e-6 if on else 1e-9, "gm": 3e-4, "vds": vds + 0.01 * offset, "vdss": 0.1,
                   "vgs": 0.6, "sdint": 1}
            for name, value in get.items():
                values[size.device_vector(path, device, name)] = value
    return size.OperatingPoint(point, values, report.devices)


def test_pair_section_names_the_conducting_pair():
    report = size.Report("fast", CASES / "gmid", spice_dir=Path(__file__).resolve().parents[1] / "spice")
    corner = size.EXTREMES[2]
    points = size.end_points(corner, corner.name)
    assert [round(point.vin, 3) for point in points.values()] == [0, 0.031, 3.569, 3.6]
    ops = {"0": pair_values(report, points["0"], "p pair", 0.04),
           "31m": pair_values(report, points["31m"], "p pair", 0.25),
           "vdd-31m": pair_values(report, points["vdd-31m"], "n pair", 0.3),
           "vdd": pair_values(report, points["vdd"], "n pair", 0.5)}
    text = report.pair_section({corner.name: ops})
    rows = {(words[0], words[3]): words[4:] for words in map(str.split, text.splitlines())
            if words and words[0].startswith("xin.")}
    assert rows["xin.xm1", "VSD"] == ["0.040", "0.250", "off", "off"]
    assert rows["xin.xm2", "VSD"][:2] == ["0.050", "0.260"]
    assert rows["xin.xm1", "VSD-VSDsat"] == ["-0.060", "<", "0.150", "off", "off"]
    assert rows["xin.xm7", "VDS"] == ["off", "off", "0.300", "0.500"]
    assert rows["xin.xm8", "VDS-VDSsat"] == ["off", "off", "0.210", "0.410"]


def test_pair_section_needs_every_value():
    report = size.Report("fast", CASES / "gmid", spice_dir=Path(__file__).resolve().parents[1] / "spice")
    corner = size.EXTREMES[0]
    points = size.end_points(corner, corner.name)
    ops = {key: pair_values(report, point, "p pair", 0.2) for key, point in points.items()}
    del ops["vdd"].values[size.device_vector("xin.xm8", report.devices["xin.xm8"], "ids")]
    with pytest.raises(size.SizeError, match="xin.xm8"):
        report.pair_section({corner.name: ops})


def test_pair_section_refuses_an_unknown_device(monkeypatch):
    report = size.Report("fast", CASES / "gmid", spice_dir=Path(__file__).resolve().parents[1] / "spice")
    monkeypatch.setattr(size, "PAIRS", (("p pair", "VSD", ("xin.xm1", "xin.xm99")),))
    with pytest.raises(size.SizeError, match="xin.xm99"):
        report.pair_section({})
