import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meerkat.cload import LOADS_PF, largest_load, main
from meerkat.errors import MeasurementError
from test_post import write_raw

FREQUENCY = np.logspace(0, 9, 901)

# Gain, dominant pole and output pole times load for each common mode. The output pole
# falls as 1/CL, so the margin falls with load, and the high common mode is the worst.
LOOPS = {
    "low": (3e4, 300.0, 40e6 * 20),
    "mid": (3e4, 300.0, 50e6 * 20),
    "high": (3e4, 300.0, 30e6 * 20),
}


def two_pole(a0, first_hz, output_pole_hz_pf, load_pf, frequency=FREQUENCY):
    s = 1j * frequency
    return a0 / ((1 + s / first_hz) * (1 + s * load_pf / output_pole_hz_pf))


def exact_margin(a0, first_hz, output_pole_hz_pf, load_pf):
    second = output_pole_hz_pf / load_pf
    magnitude = lambda f: math.log(a0) - 0.5 * math.log(1 + (f / first_hz) ** 2) - 0.5 * math.log(1 + (f / second) ** 2)
    unity = brentq(magnitude, 1.0, 1e10)
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second))


def write_folder(folder, loops_by_mode):
    for mode, loops in loops_by_mode.items():
        for place, loop in loops.items():
            for load in LOADS_PF:
                write_raw(folder / f"cload_{mode}_{place}_{load}p.raw", two_pole(*loop, load), FREQUENCY)


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().splitlines())}


def expected_load(loops):
    """Log interpolation of the exact worst margins, and the load where the worst loop reaches 45 deg."""
    margins = {load: min(exact_margin(*loop, load) for loop in loops.values()) for load in LOADS_PF}
    interpolated, held = largest_load(margins)
    worst = LOOPS["high"]
    continuous = brentq(lambda load: exact_margin(*worst, load) - 45, LOADS_PF[0], LOADS_PF[-1])
    return interpolated, held, continuous


@pytest.fixture
def folder(tmp_path):
    # slow mode: ten times lower poles, so every load keeps its margin
    slow = {place: (a0, first / 10, pole * 10) for place, (a0, first, pole) in LOOPS.items()}
    write_folder(tmp_path, {"fast": LOOPS, "slow": slow})
    return tmp_path


def test_largest_load(folder, capsys):
    assert main([str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    interpolated, held, continuous = expected_load(LOOPS)
    assert not held
    assert figures["cmax_45_fast_pf"] == pytest.approx(interpolated, rel=0.01)
    assert figures["cmax_45_fast_pf"] == pytest.approx(continuous, rel=0.05)
    assert figures["cmax_45_fast_held"] == 0


def test_margin_held_at_largest_load(folder, capsys):
    assert main([str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["cmax_45_slow_pf"] == LOADS_PF[-1]
    assert figures["cmax_45_slow_held"] == 1


def test_folder_from_environment(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main([]) == 0
    assert "cmax_45_fast_pf = " in capsys.readouterr().out


def test_margin_lost_at_smallest_load(folder, capsys):
    for load in LOADS_PF:
        write_raw(folder / f"cload_fast_mid_{load}p.raw", two_pole(3e4, 300.0, 5e6 * 20, load), FREQUENCY)
    assert main([str(folder)]) == 0
    out, err = capsys.readouterr()
    assert set(printed(out)) == {"cmax_45_slow_pf", "cmax_45_slow_held"}
    assert "cmax_45_fast_pf not measured" in err and "already at 20 pF" in err


def test_loop_that_never_crosses(folder, capsys):
    write_raw(folder / "cload_slow_low_300p.raw", two_pole(0.5, 30.0, 5e8, 300), FREQUENCY)
    assert main([str(folder)]) == 0
    out, err = capsys.readouterr()
    assert set(printed(out)) == {"cmax_45_fast_pf", "cmax_45_fast_held"}
    assert "cload_slow_low_300p.raw" in err and "does not pass through 1" in err


def test_missing_raw(folder, capsys):
    (folder / "cload_fast_high_150p.raw").unlink()
    assert main([str(folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "cload_fast_high_150p.raw: no such file" in err


def test_garbled_raw(folder, capsys):
    path = folder / "cload_slow_mid_500p.raw"
    path.write_bytes(path.read_bytes()[:-64])
    assert main([str(folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "cload_slow_mid_500p.raw" in err and "truncated" in err


def test_interpolation_in_log_load():
    load, held = largest_load({20: 60.0, 50: 50.0, 100: 40.0})
    assert not held
    assert load == pytest.approx(math.sqrt(50 * 100))


def test_first_fall_ends_the_range():
    load, held = largest_load({20: 60.0, 50: 40.0, 100: 50.0, 200: 30.0})
    assert not held
    assert load < 50


def test_single_load_below_target():
    with pytest.raises(MeasurementError):
        largest_load({20: 30.0})
