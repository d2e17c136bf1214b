"""The tie-reach check (layout/tie_reach.py) on small layouts drawn by tests/cases/tie_reach/draw.py."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "tie_reach.py"
DRAW = ROOT / "tests" / "cases" / "tie_reach" / "draw.py"


def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH; the tie-reach check cannot run")
    return path


def drawn(tmp_path, case):
    gds = tmp_path / (case + ".gds")
    subprocess.run([klayout(), "-b", "-r", str(DRAW), "-rd", "case=" + case, "-rd", "output=" + str(gds)],
                   check=True, capture_output=True, text=True)
    return gds


def judge(gds):
    return subprocess.run([klayout(), "-b", "-r", str(CHECK), "-rd", "gds=" + str(gds)],
                          capture_output=True, text=True)


def test_far_end_of_a_strip_tied_at_one_end_fails(tmp_path):
    result = judge(drawn(tmp_path, "one_end"))
    assert result.returncode == 1, result.stdout + result.stderr
    places = re.findall(r"out of reach: N\+ active at \(([\d.]+), ([\d.]+)\) to \(([\d.]+), ([\d.]+)\)",
                        result.stdout)
    assert len(places) == 1
    left, bottom, right, top = map(float, places[0])
    # The tie's corner nearest the strip's far end is at (1, 2) um, so the strip's bottom edge is
    # within 20 um up to x = 1 + sqrt(20^2 - 2^2) = 20.90 um. The disc lies inside the circle.
    assert 20.85 < left <= 20.90 and right == 30.0 and bottom == 0.0 and top == 1.0


def test_strip_tied_at_both_ends_passes(tmp_path):
    result = judge(drawn(tmp_path, "both_ends"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def test_layout_with_no_tie_cannot_pass(tmp_path):
    result = judge(drawn(tmp_path, "no_tie"))
    assert result.returncode == 2, result.stdout + result.stderr


def test_missing_layout_cannot_pass(tmp_path):
    result = judge(tmp_path / "absent.gds")
    assert result.returncode == 2, result.stdout + result.stderr
