import pytest

from meerkat.datasheet import DatasheetError, figures_of, number, table

LOG = """Circuit: meerkat_opamp noise
noise_1k_fast_nv = 4.123000e+01
cmrr_1k_fast_db     =  -9.63e+01
vout(1) = 2
Reference value :  1.00000e+00
No. of Data Rows : 901
cmrr_1k_fast_db     =  -9.70e+01
"""


def test_figures_of_a_log_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    found = figures_of(log)
    assert found["noise_1k_fast_nv"] == pytest.approx(41.23)
    assert found["cmrr_1k_fast_db"] == pytest.approx(-97.0)
    assert "reference" not in found and "no" not in found


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError):
        figures_of(tmp_path / "run.log")


def test_number_and_table():
    assert number(0.0123456) == "0.0123"
    assert number(12345.6) == "12346"
    assert table(["a", "b"], [[1, 2]]) == "| a | b |\n|---|---|\n| 1 | 2 |"
