import pytest

from meerkat import datasheet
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


def write_rejection_logs(root, skip=None):
    for index, corner in enumerate(datasheet.CORNERS):
        folder = root / "datasheet.sim.rejection" / "spec" / "rejection" / corner
        folder.mkdir(parents=True)
        lines = []
        for mode_index, mode in enumerate(datasheet.MODES):
            for frequency, base in (("1k", 90), ("100k", 40)):
                for offset, name in enumerate(("cmrr", "psrr", "psrrn")):
                    figure = f"{name}_{frequency}_{mode}_db"
                    if figure != skip:
                        lines.append(f"{figure} = {base - 10 * offset - 5 * mode_index - index}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_rejection_rows_give_psrr_from_both_rails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF", tmp_path)
    datasheet.bench_figures.cache_clear()
    write_rejection_logs(tmp_path)
    rows = {row[0]: row[2:] for row in datasheet.rejection_rows()}
    assert rows["PSRR from VDD at 100kHz, slow mode"] == ["25", "24", "23", "22"]
    assert rows["PSRR from VSS at 100kHz, slow mode"] == ["15", "14", "13", "12"]
    assert rows["PSRR from VSS at 1kHz, fast mode"] == ["70", "69", "68", "67"]
    labels = [row[0] for row in datasheet.rejection_rows()]
    assert labels.index("PSRR from VSS at 1kHz, fast mode") == labels.index("PSRR from VDD at 1kHz, fast mode") + 1
    datasheet.bench_figures.cache_clear()


def test_rejection_rows_fail_without_psrr_from_vss(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF", tmp_path)
    datasheet.bench_figures.cache_clear()
    write_rejection_logs(tmp_path, skip="psrrn_100k_slow_db")
    with pytest.raises(DatasheetError, match="psrrn_100k_slow_db"):
        datasheet.rejection_rows()
    datasheet.bench_figures.cache_clear()
