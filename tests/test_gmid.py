import math
from pathlib import Path

import pytest

from meerkat import gmid

CASES = Path(__file__).resolve().parent / "cases"

# The synthetic table in cases/gmid has VGS from 0 to 2 V in 0.1 V steps, with
# gm/ID = 21 at 0 V, 24 - 10 VGS from 0.1 to 1.9 V and 5.2 at 2 V (a rising top end),
# ID/W = 1e-7 exp(2 VGS), fT = 1e9 10^VGS and gm/gds = 100 - 20 VGS.


@pytest.fixture
def table():
    return gmid.Table.load("sg13_hv_nmos", 1.0, 0.8, root=CASES / "gmid")


def test_load_reads_the_index(table):
    assert table.corner == "mos_tt"
    assert table.temp_c == 27
    assert gmid.Table.load("nmos", 1, 0.8, root=CASES / "gmid").device == "sg13_hv_nmos"


def test_at_gm_id_on_a_grid_point(table):
    point = table.at_gm_id(15)
    assert point["vgs"] == pytest.approx(0.9, abs=1e-12)
    assert point["id_per_um"] == pytest.approx(1e-7 * math.exp(1.8), rel=1e-8)
    assert point["ft_hz"] == pytest.approx(1e9 * 10 ** 0.9, rel=1e-8)
    assert point["gm_gds"] == pytest.approx(82, rel=1e-9)


def test_at_gm_id_between_points(table):
    point = table.at_gm_id(22.5)
    assert point["vgs"] == pytest.approx(0.15, abs=1e-12)
    assert point["id_per_um"] == pytest.approx(1e-7 * math.exp(0.3), rel=1e-8)


def test_at_gm_id_takes_the_falling_side(table):
    assert table.at_gm_id(21)["vgs"] == pytest.approx(0.3, abs=1e-12)


def test_top_end_is_cut_where_gm_id_stops_falling(table):
    assert table.gm_id_range == (5.0, 23.0)
    assert table.at_gm_id(5.1)["vgs"] == pytest.approx(1.89, abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        table.at_gm_id(4.9)
    with pytest.raises(ValueError, match="outside"):
        table.at_gm_id(25)


def test_at_vgs(table):
    point = table.at_vgs(0.95)
    assert point["id_per_um"] == pytest.approx(1e-7 * math.exp(1.9), rel=1e-8)
    assert point["gm_gds"] == pytest.approx(81, rel=1e-9)
    with pytest.raises(ValueError):
        table.at_vgs(2.5)


def test_missing_tables_point_to_make(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        gmid.Table.load("sg13_hv_nmos", 1.0, 0.8, root=tmp_path)
    with pytest.raises(KeyError, match="make gmid"):
        gmid.Table.load("sg13_hv_nmos", 2.0, 0.8, root=CASES / "gmid")
    with pytest.raises(ValueError):
        gmid.Table.load("nokit_nmos", 1.0, 0.8, root=CASES / "gmid")


def test_table_rows_from_wrdata():
    columns = gmid.table_rows(CASES / "gmid_raw_pmos.txt")
    assert columns["vgs"][0] == pytest.approx(0.5)
    assert columns["id_per_um"][0] == pytest.approx(2e-7, rel=1e-12)
    assert columns["gm_id"][0] == pytest.approx(20, rel=1e-12)
    assert columns["ft_hz"][0] == pytest.approx(4e-5 / (2 * math.pi * 2.4e-14), rel=1e-12)
    assert columns["gm_gds"][1] == pytest.approx(50, rel=1e-12)
    assert columns["vdsat_est"][0] == pytest.approx(0.1, rel=1e-12)
    assert columns["cgd_per_um"][1] == pytest.approx(1.99e-16, rel=1e-12)


def test_deck_mirrors_the_pmos():
    text = gmid.deck("sg13_hv_pmos", 1.0, [0.8], "mos_ss", -40, "/kit")
    assert text.startswith("*")
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in text
    assert "@n.xm.nsg13_hv_pmos[gm]" in text
    assert "alter vd dc=-0.8" in text
    assert "dc vg 0 -2 -0.01" in text
    assert ".temp -40" in text
