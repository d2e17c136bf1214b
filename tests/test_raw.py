import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meerkat import RawFileError, read_raw, read_raw_plots
from meerkat.loop import dc_gain_db, gain_at, unity_gain_frequency
from meerkat.settle import settling_time

GENERATOR = Path(__file__).resolve().parent / "cases" / "raw" / "make_cases.py"

DECK = """\
rc lowpass round trip
V1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
ac dec 20 1k 100meg
tran 10n 20u 0 10n
set filetype=binary
write ac_binary.raw ac1.all
write tran_binary.raw tran1.all
write both_binary.raw ac1.all tran1.all
set filetype=ascii
write ac_ascii.raw ac1.all
write tran_ascii.raw tran1.all
.endc
.end
"""
RC = 1e3 * 1e-9


def generator():
    spec = importlib.util.spec_from_file_location("make_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The cases are written afresh for each session, so no raw file is kept in the tree.
@pytest.fixture(scope="session")
def cases_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_cases")
    generator().write_cases(folder)
    return folder


def assert_same_plot(first, second):
    assert first.plotname == second.plotname
    assert first.names == second.names
    assert first.points == second.points
    np.testing.assert_allclose(first.values, second.values, rtol=1e-14, atol=1e-300)


# Generated cases

def test_generator_writes_every_case(cases_folder):
    cases = generator().cases()
    assert sorted(path.name for path in cases_folder.glob("*.raw")) == sorted(cases)
    for name, blob in cases.items():
        assert (cases_folder / name).read_bytes() == blob


def test_ac_case(cases_folder):
    ascii_plot = read_raw(cases_folder / "ac_ascii.raw")
    binary_plot = read_raw(cases_folder / "ac_binary.raw")
    for plot in (ascii_plot, binary_plot):
        assert plot.title.startswith("rc lowpass")
        assert plot.plotname == "AC Analysis"
        assert plot.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
        assert plot.points == 5
        assert plot.is_complex

    freq = binary_plot["frequency"].real
    np.testing.assert_array_equal(freq, [10, 100, 1e3, 1e4, 1e5])
    np.testing.assert_allclose(binary_plot["V(OUT)"], 1 / (1 + 1j * freq / 1e3), rtol=1e-15)
    assert_same_plot(ascii_plot, binary_plot)


def test_tran_case(cases_folder):
    ascii_plot = read_raw(cases_folder / "tran_ascii.raw")
    binary_plot = read_raw(cases_folder / "tran_binary.raw")
    assert not binary_plot.is_complex
    assert binary_plot["v(out)"].dtype == np.float64
    time = binary_plot["time"]
    np.testing.assert_allclose(binary_plot["v(out)"], 1 - np.exp(-time / 1e-3), rtol=1e-15)
    assert_same_plot(ascii_plot, binary_plot)


@pytest.mark.parametrize("layout", ["ascii", "binary"])
def test_two_plots(cases_folder, layout):
    path = cases_folder / f"two_plots_{layout}.raw"
    ac, tran = read_raw_plots(path)
    assert_same_plot(ac, read_raw(cases_folder / "ac_binary.raw"))
    assert_same_plot(tran, read_raw(cases_folder / "tran_binary.raw"))
    with pytest.raises(RawFileError, match="read_raw_plots"):
        read_raw(path)


def test_unknown_name(cases_folder):
    with pytest.raises(KeyError, match="v\\(in\\)"):
        read_raw(cases_folder / "ac_ascii.raw")["v(nowhere)"]


# Broken files

@pytest.mark.parametrize("name, fault", [
    ("truncated_binary.raw", "binary data is truncated"),
    ("truncated_ascii.raw", "values are truncated"),
    ("garbled.raw", "bad number"),
    ("no_points.raw", "no No. Points: field"),
    ("unknown_flag.raw", "unknown flag 'log'"),
])
def test_broken_case_raises(cases_folder, name, fault):
    with pytest.raises(RawFileError) as caught:
        read_raw_plots(cases_folder / name)
    assert str(cases_folder / name) in str(caught.value)
    assert fault in str(caught.value)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw: no such file"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty.raw: file is empty"):
        read_raw(tmp_path / "empty.raw")


# Round trip through ngspice

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "rc.cir").write_text(DECK)
    result = subprocess.run([program, "-b", "rc.cir"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_ac(rc_run):
    binary_plot = read_raw(rc_run / "ac_binary.raw")
    assert_same_plot(read_raw(rc_run / "ac_ascii.raw"), binary_plot)

    freq = binary_plot["frequency"]
    response = binary_plot["v(out)"]
    pole = 1 / (2 * math.pi * RC)
    assert dc_gain_db(freq, response) == pytest.approx(0, abs=0.01)
    assert unity_gain_frequency(freq, math.sqrt(2) * response) == pytest.approx(pole, rel=0.005)
    assert math.degrees(np.angle(gain_at(freq, response, pole))) == pytest.approx(-45, abs=0.5)


def test_ngspice_tran(rc_run):
    binary_plot = read_raw(rc_run / "tran_binary.raw")
    assert_same_plot(read_raw(rc_run / "tran_ascii.raw"), binary_plot)

    settling = settling_time(binary_plot["time"], binary_plot["v(out)"], 0.0, 0.01, final=1.0)
    assert settling == pytest.approx(RC * math.log(100), rel=0.005)


def test_ngspice_two_plots(rc_run):
    ac, tran = read_raw_plots(rc_run / "both_binary.raw")
    assert_same_plot(ac, read_raw(rc_run / "ac_binary.raw"))
    assert_same_plot(tran, read_raw(rc_run / "tran_binary.raw"))
