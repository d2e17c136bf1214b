import numpy as np
import pytest

from meerkat.errors import MeasurementError
from meerkat.steps import edge_windows, main, rebound, step_rebounds

LOW, HIGH = 0.3, 3.0
RISE, FALL, STOP = 200e-9, 2.7e-6, 5.2e-6


def ramp(t, start, width):
    return np.clip((t - start) / width, 0.0, 1.0)


def record(dip_rise=0.02, bump_fall=0.05, step=0.5e-9):
    """Follower record: OUT slews after each edge and moves back once by the given amounts."""
    t = np.arange(0.0, STOP + step / 2, step)
    vin = LOW + (HIGH - LOW) * (ramp(t, RISE, 10e-9) - ramp(t, FALL, 10e-9))
    swing = HIGH - LOW
    # slew for 0.5 us past the target, then back by the rebound over 50 ns, then hold
    up = ramp(t, RISE + 5e-9, 0.5e-6) * (swing + dip_rise) - ramp(t, RISE + 0.505e-6, 50e-9) * dip_rise
    down = ramp(t, FALL + 5e-9, 0.5e-6) * (swing + bump_fall) - ramp(t, FALL + 0.505e-6, 50e-9) * bump_fall
    out = LOW + up - down
    return t, vin, out


def write_raw(path, t, vin, out):
    header = (
        "Title: * test steps\n"
        "Date: today\n"
        "Plotname: Transient Analysis\n"
        "Flags: real\n"
        "No. Variables: 3\n"
        f"No. Points: {len(t)}\n"
        "Variables:\n"
        "\t0\ttime\ttime\n"
        "\t1\tv(out)\tvoltage\n"
        "\t2\tv(in)\tvoltage\n"
        "Binary:\n"
    )
    table = np.column_stack([t, out, vin]).astype("<f8")
    path.write_bytes(header.encode() + table.tobytes())


def test_rebound_of_each_direction():
    t, vin, out = record(dip_rise=0.02, bump_fall=0.05)
    found = step_rebounds(t, vin, out)
    assert found["rise"] == pytest.approx(0.02, rel=1e-9)
    assert found["fall"] == pytest.approx(0.05, rel=1e-9)

    t, vin, out = record(dip_rise=0.07, bump_fall=0.01)
    found = step_rebounds(t, vin, out)
    assert found["rise"] == pytest.approx(0.07, rel=1e-9)
    assert found["fall"] == pytest.approx(0.01, rel=1e-9)


def test_rebound_runs_against_the_step_only():
    # a monotonic move in the step's direction is no rebound, one against it is
    assert rebound([0.0, 0.5, 1.0, 1.0], rising=True) == 0.0
    assert rebound([1.0, 0.5, 0.0, 0.0], rising=False) == 0.0
    assert rebound([0.0, 1.0, 0.8, 1.0], rising=True) == pytest.approx(0.2)
    assert rebound([1.0, 0.0, 0.3, 0.1], rising=False) == pytest.approx(0.3)
    assert rebound([0.0, 1.0, 0.8, 1.0], rising=False) == pytest.approx(1.0)


def test_windows_start_where_the_input_leaves_its_level():
    t, vin, _ = record()
    windows = edge_windows(t, vin)
    rise_start, fall_start = windows["rise"][0], windows["fall"][0]
    assert t[rise_start] == pytest.approx(RISE, abs=1e-9)
    assert t[fall_start] == pytest.approx(FALL, abs=1e-9)
    assert windows["rise"][1] == fall_start and windows["fall"][1] == len(t) - 1


@pytest.mark.parametrize("case", ["flat", "small", "fall first", "two rises"])
def test_input_without_the_two_edges_fails(case):
    t, vin, out = record()
    if case == "flat":
        vin = np.full_like(t, LOW)
    elif case == "small":
        vin = LOW + (vin - LOW) * 0.01
    elif case == "fall first":
        vin = HIGH + LOW - vin
    else:
        vin = np.where(t > 4e-6, HIGH, vin)
    with pytest.raises(MeasurementError):
        step_rebounds(t, vin, out)


def test_output_that_does_not_follow_fails():
    t, vin, _ = record()
    with pytest.raises(MeasurementError, match="from the input at the end"):
        step_rebounds(t, vin, np.full_like(t, 1.65))


def test_coarse_time_step_fails():
    t, vin, out = record(step=2e-9)
    with pytest.raises(MeasurementError, match="steps by up to"):
        step_rebounds(t, vin, out)


def test_main_prints_every_figure(tmp_path, capsys):
    write_raw(tmp_path / "full_fast.raw", *record(dip_rise=0.02, bump_fall=0.098))
    write_raw(tmp_path / "full_slow.raw", *record(dip_rise=0.03, bump_fall=0.004))
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["rebound_fall_fast_mv"]) == pytest.approx(98, rel=1e-6)
    assert float(printed["rebound_rise_fast_mv"]) == pytest.approx(20, rel=1e-6)
    assert float(printed["rebound_fall_slow_mv"]) == pytest.approx(4, rel=1e-6)
    assert float(printed["rebound_rise_slow_mv"]) == pytest.approx(30, rel=1e-6)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    write_raw(tmp_path / "full_fast.raw", *record())
    assert main([str(tmp_path)]) == 1
    assert "full_slow.raw" in capsys.readouterr().err
    (tmp_path / "full_slow.raw").write_bytes((tmp_path / "full_fast.raw").read_bytes()[:-100])
    assert main([str(tmp_path)]) == 1
