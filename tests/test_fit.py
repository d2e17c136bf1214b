import math

import numpy as np
import pytest

from meerkat import modelbench
from meerkat.errors import MeasurementError, RawFileError
from meerkat.fit import fit_loop, follower_error, loop_model, output_transconductance, slew_rate
from meerkat.settle import settling_time

# a fast-mode loop like the macro's: lead doublet near 2.5 MHz, pole and zero near 20 MHz, pair
# near 50 MHz, load pole at 173 MHz
LOAD_POLE = 173e6
KNOWN = {"a0": 3e5, "gbw": 8.3e6, "fz": 2.49e6, "fp": 2.55e6, "f3": 19e6, "fx": 26e6, "fn": 51e6, "q": 1.5}


def sweep(points_per_decade=50, stop=3e8):
    return np.logspace(0, math.log10(stop), int(points_per_decade * math.log10(stop)) + 1)


def test_fit_recovers_a_known_doublet():
    freq = sweep()
    fitted = fit_loop(freq, loop_model(freq, f2=LOAD_POLE, **KNOWN), LOAD_POLE)
    for name in ("a0", "gbw", "fz", "fp"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=2e-3), name
    assert fitted["rms_deg"] < 0.01


def test_fit_recovers_the_poles_above_the_crossing():
    freq = sweep()
    fitted = fit_loop(freq, loop_model(freq, f2=LOAD_POLE, **KNOWN), LOAD_POLE)
    assert fitted["f2"] == LOAD_POLE
    for name in ("f3", "fx", "fn", "q"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.02), name


def test_fit_without_a_doublet_leaves_zero_on_pole():
    freq = sweep()
    known = dict(KNOWN, fz=3e6, fp=3e6)
    fitted = fit_loop(freq, loop_model(freq, f2=LOAD_POLE, **known), LOAD_POLE)
    assert fitted["fz"] / fitted["fp"] == pytest.approx(1, abs=2e-3)


def test_fit_fails_on_a_loop_with_nan():
    freq = sweep()
    gain = loop_model(freq, f2=LOAD_POLE, **KNOWN)
    gain[100] = np.nan
    with pytest.raises(MeasurementError):
        fit_loop(freq, gain, LOAD_POLE)


def test_output_transconductance_takes_out_the_load():
    freq = sweep()
    zout = 1 / (4e-3 + 1 / 10e3 + 2j * np.pi * freq * 20e-12)
    assert output_transconductance(freq, zout, 10e3, 20e-12, 1e6) == pytest.approx(4e-3, rel=1e-6)
    with pytest.raises(MeasurementError):
        output_transconductance(freq, zout, 10e3, 20e-12, 1e9)


def ramp(slope, start, stop, t_start=1e-6, points=4001):
    t = np.linspace(0, 2e-6 + abs(stop - start) / abs(slope), points)
    y = np.clip(start + slope * (t - t_start), min(start, stop), max(start, stop))
    return t, y


@pytest.mark.parametrize("slope, start, stop", [(2e6, 0.9, 2.4), (-5e6, 2.4, 0.9)])
def test_slew_of_a_ramp_of_known_slope(slope, start, stop):
    t, y = ramp(slope, start, stop)
    assert slew_rate(t, y, start, stop) == pytest.approx(slope, rel=1e-9)


def test_slew_fails_when_the_output_never_gets_there():
    t, y = ramp(2e6, 0.9, 1.2)
    with pytest.raises(MeasurementError, match="never passes"):
        slew_rate(t, y, 0.9, 2.4)


def test_settling_of_a_known_follower_step():
    # the input steps 10 mV at T0 on a 100 uV offset; OUT follows with one 50 ns time constant
    tau, t0 = 50e-9, 200e-9
    t = np.linspace(0, 1.5e-6, 15001)
    inp = np.where(t < t0, 1.645, 1.655)
    out = 1.6451 + np.where(t < t0, 0.0, 0.01 * (1 - np.exp(-(t - t0) / tau)))
    error = follower_error(t, out, inp, t0)
    assert settling_time(t, error, t0, 10e-6, final=0.0) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_garbled_raw_file_fails_the_bench(tmp_path):
    (tmp_path / "loop_fast.raw").write_bytes(b"Title: x\nPlotname: AC Analysis\nFlags: compl\x00\x17garbage")
    with pytest.raises(RawFileError):
        modelbench.macro_parameters(tmp_path, 3.3)


def test_missing_raw_file_fails_the_bench(tmp_path):
    with pytest.raises(RawFileError):
        modelbench.macro_parameters(tmp_path, 3.3)


def test_bench_without_its_environment_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() != 0
