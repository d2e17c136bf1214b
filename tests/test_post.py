import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meerkat.post import GM_STEPS, main

TWO_PI = 2 * math.pi
FREQUENCY = np.logspace(0, 9, 181)


def two_pole(a0, first_hz, second_hz, third_hz=None):
    s = 1j * FREQUENCY
    gain = a0 / ((1 + s / first_hz) * (1 + s / second_hz))
    return gain if third_hz is None else gain / (1 + s / third_hz)


def write_raw(path, gain, frequency=FREQUENCY):
    header = (
        "Title: * test loop\n"
        "Date: today\n"
        "Plotname: AC Analysis\n"
        "Flags: complex\n"
        "No. Variables: 2\n"
        f"No. Points: {len(frequency)}\n"
        "Variables:\n"
        "\t0\tfrequency\tfrequency grid=3\n"
        "\t1\tloop_gain\tnotype\n"
        "Binary:\n"
    )
    table = np.empty((len(frequency), 4))
    table[:, 0], table[:, 1] = frequency, 0
    table[:, 2], table[:, 3] = gain.real, gain.imag
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


# the loop bench's common modes: the two ends and mid-supply, then every 0.025 VDD through the
# tail's hand-over from 0.45 to 0.85 VDD
HANDOVER = [f"c{step}" for step in range(450, 851, 25) if step != 500]
PLACES = ["low", "mid", "high"] + HANDOVER

# (DC gain, first, second and third pole) for each mode and common mode. Through the hand-over
# the loops are those at mid-supply, except one each that crosses lowest or with least margin.
LOOPS = {
    ("fast", "low"): (1e4, 600.0, 30e6, 200e6),
    ("fast", "mid"): (3e4, 300.0, 20e6, 300e6),
    ("fast", "high"): (1e4, 800.0, 25e6, 150e6),
    ("slow", "low"): (2e4, 30.0, 2e6, 40e6),
    ("slow", "mid"): (5e4, 15.0, 1.5e6, 20e6),
    ("slow", "high"): (2e4, 40.0, 3e6, 30e6),
}
for mode in ("fast", "slow"):
    for place in HANDOVER:
        LOOPS[mode, place] = LOOPS[mode, "mid"]
LOOPS["fast", "c625"] = (1e4, 300.0, 20e6, 300e6)
LOOPS["slow", "c575"] = (5e4, 15.0, 0.6e6, 20e6)


@pytest.fixture
def loop_folder(tmp_path):
    for (mode, place), poles in LOOPS.items():
        write_raw(tmp_path / f"loop_{mode}_{place}.raw", two_pole(*poles))
    return tmp_path


def crossing(a0, *poles):
    """Exact unity-gain frequency and phase margin, and gain margin in dB."""
    magnitude = lambda f: math.log(a0) - sum(0.5 * math.log(1 + (f / pole) ** 2) for pole in poles)
    lag = lambda f: sum(math.atan(f / pole) for pole in poles)
    unity = brentq(magnitude, 1.0, 1e10)
    f180 = brentq(lambda f: lag(f) - math.pi, 1.0, 1e10)
    return unity, 180 - math.degrees(lag(unity)), -20 * magnitude(f180) / math.log(10)


def test_loop_figures(loop_folder, capsys):
    assert main(["loop", str(loop_folder)]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == [
        "gain_fast_db", "gain_slow_db", "ugf_fast_mhz", "pm_fast_deg", "pm_slow_deg",
        "gain_margin_fast_db", "gain_margin_slow_db",
    ]
    # the gain is read at the lowest swept frequency, 1 Hz
    assert printed["gain_fast_db"] == pytest.approx(20 * math.log10(abs(two_pole(*LOOPS["fast", "mid"])[0])), abs=0.01)
    assert printed["gain_slow_db"] == pytest.approx(20 * math.log10(abs(two_pole(*LOOPS["slow", "mid"])[0])), abs=0.01)
    fast = {place: crossing(*LOOPS["fast", place]) for place in PLACES}
    slow = {place: crossing(*LOOPS["slow", place]) for place in PLACES}
    assert printed["ugf_fast_mhz"] == pytest.approx(min(f for f, _, _ in fast.values()) / 1e6, rel=0.02)
    assert printed["pm_fast_deg"] == pytest.approx(min(m for _, m, _ in fast.values()), abs=0.5)
    assert printed["pm_slow_deg"] == pytest.approx(min(m for _, m, _ in slow.values()), abs=0.5)
    assert printed["gain_margin_fast_db"] == pytest.approx(min(g for _, _, g in fast.values()), abs=0.2)
    assert printed["gain_margin_slow_db"] == pytest.approx(min(g for _, _, g in slow.values()), abs=0.2)

    # the worst crossing and margin lie in the hand-over, which the three common modes miss
    assert printed["ugf_fast_mhz"] == pytest.approx(fast["c625"][0] / 1e6, rel=0.02)
    assert printed["pm_slow_deg"] == pytest.approx(slow["c575"][1], abs=0.5)
    assert printed["pm_slow_deg"] < min(slow[place][1] for place in ("low", "mid", "high")) - 10


def test_folder_from_environment(loop_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_folder))
    assert main(["loop"]) == 0
    assert "pm_slow_deg = " in capsys.readouterr().out


def test_missing_raw(loop_folder, capsys):
    (loop_folder / "loop_slow_high.raw").unlink()
    assert main(["loop", str(loop_folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "loop_slow_high.raw: no such file" in err


def test_truncated_raw(loop_folder, capsys):
    path = loop_folder / "loop_fast_mid.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert main(["loop", str(loop_folder)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "loop_fast_mid.raw" in err and "truncated" in err


def test_loop_that_never_crosses(loop_folder, capsys):
    write_raw(loop_folder / "loop_fast_low.raw", two_pole(0.5, 600.0, 30e6))
    assert main(["loop", str(loop_folder)]) == 0
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert "ugf_fast_mhz" not in printed and "pm_fast_deg" not in printed
    assert set(printed) == {"gain_fast_db", "gain_slow_db", "pm_slow_deg", "gain_margin_slow_db"}
    assert "ugf_fast_mhz not measured" in err and "pm_fast_deg not measured" in err
    assert "loop_fast_low.raw" in err and "does not fall through 1" in err
    assert "does not pass through 1" in err and "does not reach -180" in err


def test_loop_with_positive_feedback_at_dc(loop_folder, capsys):
    write_raw(loop_folder / "loop_slow_mid.raw", -two_pole(1e4, 50.0, 30e6))
    assert main(["loop", str(loop_folder)]) == 0
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert set(printed) == {"gain_fast_db", "ugf_fast_mhz", "pm_fast_deg", "gain_margin_fast_db"}
    assert "gain_slow_db not measured" in err and "pm_slow_deg not measured" in err
    assert "T must be positive at DC" in err


def test_wrong_vector(loop_folder, capsys):
    path = loop_folder / "loop_slow_low.raw"
    path.write_bytes(path.read_bytes().replace(b"loop_gain", b"v(out)\t\t\t"))
    assert main(["loop", str(loop_folder)]) == 1
    assert "has no loop_gain vector" in capsys.readouterr().err


def gm_folder(folder, gm_fast, gm_slow):
    """Loops whose gain above the first pole follows gm, as in a Miller amplifier."""
    for mode, profile, compensation in (("fast", gm_fast, 6e-12), ("slow", gm_slow, 60e-12)):
        for step, gm in enumerate(profile):
            unity = gm / (TWO_PI * compensation)
            first = unity / 1e4
            write_raw(folder / f"gm_{mode}_{step}.raw", two_pole(1e4, first, 5 * unity))


def test_gm_figures(tmp_path, capsys):
    common = np.linspace(0, 1, GM_STEPS + 1)
    gm_fast = 200e-6 * (1 + 0.2 * np.sin(math.pi * common))
    gm_slow = np.full(GM_STEPS + 1, 20e-6)
    gm_slow[7] = 16e-6
    gm_folder(tmp_path, gm_fast, gm_slow)
    assert main(["gm", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["gm_dev_fast_pct", "gm_dev_slow_pct", "ugf_min_fast_mhz", "ugf_min_slow_mhz"]
    assert printed["gm_dev_fast_pct"] == pytest.approx(100 * 0.2 / 2.2, abs=0.2)
    assert printed["gm_dev_slow_pct"] == pytest.approx(100 * 4 / 36, abs=0.2)
    assert printed["ugf_min_fast_mhz"] == pytest.approx(200e-6 / (TWO_PI * 6e-12) / 1e6, rel=0.05)
    assert printed["ugf_min_slow_mhz"] == pytest.approx(16e-6 / (TWO_PI * 60e-12) / 1e6, rel=0.05)


def test_gm_probe_below_the_first_pole(tmp_path, capsys):
    gm_folder(tmp_path, np.full(GM_STEPS + 1, 200e-6), np.full(GM_STEPS + 1, 20e-6))
    write_raw(tmp_path / "gm_slow_20.raw", two_pole(1e4, 1e5, 5e6))
    assert main(["gm", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert set(printed) == {"gm_dev_fast_pct", "ugf_min_fast_mhz"}
    assert "gm_dev_slow_pct not measured" in err and "ugf_min_slow_mhz not measured" in err
    assert "gm_slow_20.raw" in err and "not near -90 deg" in err


def test_gm_missing_step(tmp_path, capsys):
    gm_folder(tmp_path, np.full(GM_STEPS + 1, 200e-6), np.full(GM_STEPS + 1, 20e-6))
    (tmp_path / f"gm_fast_{GM_STEPS}.raw").unlink()
    assert main(["gm", str(tmp_path)]) == 1
    assert f"gm_fast_{GM_STEPS}.raw: no such file" in capsys.readouterr().err
