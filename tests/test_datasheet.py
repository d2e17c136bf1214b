import numpy as np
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

EXTRACTED = "* The cells of bench {bench}\n* meerkat_opamp, extracted by Magic\n.subckt meerkat_opamp INP INN OUT\n"
SCHEMATIC = "* The cells of bench {bench}\n* meerkat_opamp\n.subckt meerkat_bias IBIAS EN\n"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF", tmp_path)
    datasheet.forget_runs()
    yield tmp_path
    datasheet.forget_runs()


def write_run(root, run, bench, where, text, log="run.log", cells=EXTRACTED):
    folder = root / run / "spec" / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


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


# rejection

def write_rejection_logs(root, skip=None):
    for index, corner in enumerate(datasheet.CORNERS):
        lines = []
        for mode_index, mode in enumerate(datasheet.MODES):
            for frequency, base in (("1k", 90), ("100k", 40)):
                for offset, name in enumerate(("cmrr", "psrr", "psrrn")):
                    figure = f"{name}_{frequency}_{mode}_db"
                    if figure != skip:
                        lines.append(f"{figure} = {base - 10 * offset - 5 * mode_index - index}")
        write_run(root, "datasheet.sim.rejection", "rejection", corner, "\n".join(lines) + "\n")


def test_rejection_rows_give_psrr_from_both_rails(runs):
    write_rejection_logs(runs)
    rows = {row[0]: row[2:] for row in datasheet.rejection_rows()}
    assert rows["PSRR from VDD at 100kHz, slow mode"] == ["25", "24", "23", "22", "extracted", "datasheet, rejection"]
    assert rows["PSRR from VSS at 100kHz, slow mode"][:4] == ["15", "14", "13", "12"]
    assert rows["PSRR from VSS at 1kHz, fast mode"][:4] == ["70", "69", "68", "67"]
    labels = list(rows)
    assert labels.index("PSRR from VSS at 1kHz, fast mode") == labels.index("PSRR from VDD at 1kHz, fast mode") + 1


def test_rejection_rows_fail_without_psrr_from_vss(runs):
    write_rejection_logs(runs, skip="psrrn_100k_slow_db")
    with pytest.raises(DatasheetError, match="psrrn_100k_slow_db"):
        datasheet.rejection_rows()


# full-range steps

REBOUNDS = {
    # corner: rise fast, fall fast, rise slow, fall slow (mV)
    "tt": (0.28, 137.0, 30.5, 28.1),
    "ss_cold": (52.8, 0.19, 10.1, 23.3),
    "ss_hot": (0.18, 96.6, 36.5, 14.2),
    "ff_hot": (105.0, 0.28, 25.9, 42.5),
}


def write_step_logs(root, skip=None, cells=EXTRACTED):
    for corner, values in REBOUNDS.items():
        names = [f"rebound_{direction}_{mode}_mv" for mode in datasheet.MODES for direction in ("rise", "fall")]
        text = "".join(f"{name} = {value:.6g}\n" for name, value in zip(names, values) if name != skip)
        write_run(root, "datasheet.sim.steps", "steps", corner, text, log="post.log", cells=cells)


def test_rebound_rows_keep_each_direction_and_mode(runs):
    write_step_logs(runs)
    rows = {row[0]: row[2:] for row in datasheet.rebound_rows()}
    prefix = "Largest move against the step's direction, full-range step"
    assert rows[f"{prefix} rising, fast mode"] == ["0.28", "52.8", "0.18", "105", "extracted", "datasheet, steps"]
    assert rows[f"{prefix} falling, fast mode"][:4] == ["137", "0.19", "96.6", "0.28"]
    assert rows[f"{prefix} rising, slow mode"][:4] == ["30.5", "10.1", "36.5", "25.9"]
    assert rows[f"{prefix} falling, slow mode"][:4] == ["28.1", "23.3", "14.2", "42.5"]


def test_rebound_rows_fail_without_a_figure(runs):
    write_step_logs(runs, skip="rebound_fall_slow_mv")
    with pytest.raises(DatasheetError, match="rebound_fall_slow_mv"):
        datasheet.rebound_rows()


def test_a_datasheet_run_on_the_schematic_is_refused(runs):
    write_step_logs(runs, cells=SCHEMATIC)
    with pytest.raises(DatasheetError, match="schematic"):
        datasheet.rebound_rows()


def test_a_datasheet_run_without_its_netlist_is_refused(runs):
    write_step_logs(runs)
    (runs / "datasheet.sim.steps" / "spec" / "steps" / "ss_hot" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        datasheet.rebound_rows()


# noise contributors

def contributor_log(entries, frequency="1k", mode="fast"):
    """entries: (path, device, share in %), in the order printed"""
    described = ", ".join(f"{path} ({device}) {share:.1f} %" for path, device, share in entries)
    lines = [f"largest contributors at {frequency}Hz, {mode} mode: {described}"]
    for path, _, share in entries:
        word = path.split(" ")[0].replace(".", "_").replace("+", "_")
        lines.append(f"share_{frequency}_{mode}_{word}_pct = {share:.4g}")
    return lines


TT_ENTRIES = [("xsum.xm9", "meerkat_summing XM9", 39.18), ("xin.xm1+xin.xm2", "meerkat_input XM1 + meerkat_input XM2", 12.47),
              ("rinp (testbench)", "rinp (testbench)", 6.089)]
SS_COLD_ENTRIES = [("xin.xm7", "meerkat_input XM7", 4.862), ("xsum.xm8", "meerkat_summing XM8", 18.12),
                   ("xsum.xm9", "meerkat_summing XM9", 29.41)]


def write_noise_logs(root, tt=None, other=None, extra=()):
    for corner in datasheet.CORNERS:
        lines = [f"noise_{frequency}_{mode}_nv = {40 + index}" for index, (mode, frequency)
                 in enumerate((mode, frequency) for mode in datasheet.MODES for frequency in datasheet.NOISE_FREQUENCIES)]
        for mode in datasheet.MODES:
            for frequency in datasheet.NOISE_FREQUENCIES:
                if corner == "tt":
                    entries = TT_ENTRIES if tt is None else tt
                else:
                    entries = SS_COLD_ENTRIES if other is None else other
                lines += contributor_log(entries, frequency, mode)
        write_run(root, "datasheet.sim.noise", "noise", corner, "\n".join(list(lines) + list(extra)) + "\n", log="post.log")


def test_noise_contributors_are_named_and_ranked(runs):
    write_noise_logs(runs)
    assert datasheet.noise_contributors("tt", "1k", "fast") == [
        (pytest.approx(39.18), "meerkat_summing XM9"),
        (pytest.approx(12.47), "meerkat_input XM1 + meerkat_input XM2"),
        (pytest.approx(6.089), "rinp (testbench)")]
    # printed smallest first, ranked largest first
    assert [device for _, device in datasheet.noise_contributors("ss_cold", "100k", "slow")] == [
        "meerkat_summing XM9", "meerkat_summing XM8", "meerkat_input XM7"]


def test_noise_rows_put_the_contributors_under_their_density(runs):
    write_noise_logs(runs)
    rows = datasheet.noise_rows()
    labels = [row[0] for row in rows]
    start = labels.index("Input noise at 100kHz, slow mode (.noise estimate)")
    assert labels[start + 1:start + 4] == [
        "Largest contributor at 100kHz, slow mode, share of the noise power",
        "Second largest contributor at 100kHz, slow mode, share of the noise power",
        "Third largest contributor at 100kHz, slow mode, share of the noise power"]
    assert rows[start + 1][2:] == ["39.2 (meerkat_summing XM9)", "29.4 (meerkat_summing XM9)",
                                   "29.4 (meerkat_summing XM9)", "29.4 (meerkat_summing XM9)",
                                   "extracted", "datasheet, noise"]
    assert rows[start + 3][3] == "4.86 (meerkat_input XM7)"


@pytest.mark.parametrize("tt, match", [
    (TT_ENTRIES[:2], "2 noise contributors"),
    ([("xsum.xm9", "", 39.18)] + TT_ENTRIES[1:], "no device in parentheses"),
    ([("xsum.xm9", "meerkat_summing XM9) (", 39.18)] + TT_ENTRIES[1:], "no device in parentheses"),
])
def test_noise_contributors_fail_when_short_or_garbled(runs, tt, match):
    write_noise_logs(runs, tt=tt)
    with pytest.raises(DatasheetError, match=match):
        datasheet.noise_contributors("tt", "1k", "fast")


def test_noise_contributors_fail_without_parentheses(runs):
    write_noise_logs(runs)
    log = runs / "datasheet.sim.noise" / "spec" / "noise" / "tt" / "post.log"
    log.write_text(log.read_text().replace("(meerkat_summing XM9)", "meerkat_summing XM9"))
    with pytest.raises(DatasheetError, match="no device in parentheses"):
        datasheet.noise_contributors("tt", "1k", "fast")


def test_noise_contributors_fail_without_their_line(runs):
    write_noise_logs(runs)
    log = runs / "datasheet.sim.noise" / "spec" / "noise" / "ff_hot" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("largest contributors at 100kHz, fast")))
    with pytest.raises(DatasheetError, match="no noise contributors at 100kHz in fast mode"):
        datasheet.noise_rows()


def test_noise_contributors_fail_when_the_share_figure_disagrees(runs):
    write_noise_logs(runs, extra=["share_1k_fast_xsum_xm9_pct = 3.918"])
    with pytest.raises(DatasheetError, match="share_1k_fast_xsum_xm9_pct"):
        datasheet.noise_contributors("tt", "1k", "fast")


# wake-up after a short power-down

def pulses_log(corner_index, skip=None, held=None):
    lines = []
    for mode_index, mode in enumerate(datasheet.MODES):
        for case_index, case in enumerate(datasheet.WAKE_CASES):
            if case in datasheet.EN_TIMES_NS:
                high, low = datasheet.EN_TIMES_NS[case]
                lines.append(f"{case}_high_{mode}_ns = {high * 0.9999:.10e}")
                lines.append(f"{case}_low_{mode}_ns = {low * 1.0006:.10e}")
            base = 100 * (corner_index + 1) + 10 * case_index + mode_index
            lines.append(f"dip_{case}_{mode}_mv = {base + 0.5:.10e}")
            lines.append(f"peak_supply_{case}_{mode}_ua = {base * 10:.10e}")
            lines.append(f"wake_{case}_{mode}_us = {base / 100:.10e}")
    lines = [line for line in lines if skip is None or not line.startswith(skip + " ")]
    if held:
        lines.append(held)
    return "\n".join(lines) + "\n"


def write_pulses_logs(root, skip=None, held=None):
    for index, corner in enumerate(datasheet.CORNERS):
        write_run(root, "datasheet.sim.pulses", "pulses", corner, pulses_log(index, skip, held if corner == "ss_hot" else None))


def test_pulses_rows_give_every_case_in_both_modes(runs):
    write_pulses_logs(runs)
    rows = {row[0]: row[2:] for row in datasheet.pulses_rows()}
    assert len(rows) == 18
    assert rows["Largest OUT error, clean wake-up, fast mode"] == ["100", "200", "300", "400", "extracted", "datasheet, pulses"]
    assert rows["Largest OUT error, wake-up after a 300 ns pulse and 50 ns off, slow mode"][:4] == ["112", "212", "312", "412"]
    assert rows["Peak supply current, re-wake after 4 us on and 50 ns off, fast mode"][:4] == ["1200", "2200", "3200", "4200"]
    assert rows["Wake time to within 1 mV, re-wake after 4 us on and 50 ns off, slow mode"][:4] == ["1.21", "2.21", "3.21", "4.21"]


@pytest.mark.parametrize("skip", ["wake_rewake_slow_us", "dip_train_fast_mv", "peak_supply_clean_slow_ua", "train_low_fast_ns"])
def test_pulses_rows_fail_without_a_figure(runs, skip):
    write_pulses_logs(runs, skip=skip)
    with pytest.raises(DatasheetError, match=skip):
        datasheet.pulses_rows()


def test_pulses_rows_refuse_other_en_times(runs):
    write_pulses_logs(runs, held="rewake_high_slow_ns = 1.0e+03")
    with pytest.raises(DatasheetError, match="rewake_high_slow_ns"):
        datasheet.pulses_rows()


# bias nodes after EN, from the sign-off's wakeup bench

def wakeup_log(moves, largest=None, tail_node="vbpa", drop=()):
    lines = [f"settle_{node}_ns      =  {800 + 10 * index:.6e}" for index, node in enumerate(datasheet.BIAS_NODES)]
    lines += [f"tail_mv = {1.25:.10e}", f"tail_mv is from {tail_node}"]
    lines += [f"drift_{node}_mv = {value:.10e}" for node, value in moves.items()]
    node = largest or max(moves, key=moves.get)
    lines += [f"drift_mv = {moves[node] if node in moves else 1.0:.10e}", f"drift_mv is from {node}"]
    return "\n".join(line for line in lines if not line.startswith(drop)) + "\n"


CORNER_MOVES = {
    "tt": {"vabp": 0.02, "vabn": 0.018, "vcp": 3.65, "vcn": 0.015},
    "ss_cold": {"vabp": 0.017, "vabn": 296.0, "vcp": 5.1, "vcn": 0.075},
    "ss_hot": {"vabp": 0.14, "vabn": 0.11, "vcp": 6.78, "vcn": 0.56},
    "ff_hot": {"vabp": 7.5, "vabn": 0.07, "vcp": 1.79, "vcn": 0.0013},
}


def write_wakeup_logs(root, **changes):
    for corner, moves in CORNER_MOVES.items():
        text = wakeup_log(moves, **changes) if corner == "ss_hot" else wakeup_log(moves)
        write_run(root, "meerkat", "wakeup", corner, text, cells="")


def test_bias_rows_give_the_largest_move_and_its_node(runs):
    write_wakeup_logs(runs)
    rows = {row[0]: row[2:] for row in datasheet.bias_rows()}
    assert rows["Largest move of VABP, VABN, VCP and VCN from 1.5 us after EN"] == [
        "3.65 (VCP)", "296 (VABN)", "6.78 (VCP)", "7.5 (VABP)", "extracted", "sign-off, wakeup"]
    assert rows["Largest move of VABN from 1.5 us after EN"][:4] == ["0.018", "296", "0.11", "0.07"]
    assert rows["Time until VBPT stays within 5 mV of its final value"][:4] == ["800"] * 4
    assert rows["Time until VABN stays within 5 mV of its final value"][:4] == ["880"] * 4
    assert rows["Largest spread of a bias node over the last 10 us"][:4] == ["1.25 (VBPA)"] * 4


@pytest.mark.parametrize("changes, match", [
    ({"largest": "vcn"}, "drift_mv = 0.56 from vcn"),
    ({"largest": "vbpt"}, "drift_mv from vbpt, which is none of"),
    ({"tail_node": "out"}, "tail_mv from out"),
    ({"drop": "drift_mv is from"}, "names no node for drift_mv"),
    ({"drop": "settle_vcp_ns"}, "settle_vcp_ns"),
    ({"drop": "drift_vabn_mv"}, "drift_vabn_mv"),
])
def test_bias_rows_fail_on_a_missing_or_wrong_figure(runs, changes, match):
    write_wakeup_logs(runs, **changes)
    with pytest.raises(DatasheetError, match=match):
        datasheet.bias_rows()


# offset at three common modes, mismatch samples at tt

def write_offset_samples(root, count=4, skip_sample=None, skip_figure=None, folders=()):
    for index in range(1, count + 1):
        if index == skip_sample:
            continue
        lines = []
        for mode_index, mode in enumerate(datasheet.MODES):
            for level_index, level in enumerate(datasheet.COMMON_MODES):
                name = f"offset_{level}_{mode}_mv"
                if name == skip_figure and index == 2:
                    continue
                value = (index - 2.5) * (1 + level_index + 3 * mode_index) + 0.1 * level_index
                lines.append(f"{name:20s}=  {value:.6e} from=  1.100000e-05 to=  1.200000e-05")
        write_run(root, "datasheet.sim.offsetcm", "offsetcm", f"tt_sample_{index}", "\n".join(lines) + "\n")
    for name in folders:
        write_run(root, "datasheet.sim.offsetcm", "offsetcm", name, "offset_low_fast_mv = 1\n")


def test_offset_rows_give_mean_and_three_sigma(runs):
    write_offset_samples(runs)
    rows, count = datasheet.offset_rows()
    assert count == 4
    found = {row[0]: row[2:] for row in rows}
    spread = np.std([-1.5, -0.5, 0.5, 1.5], ddof=1)
    assert found["Input offset with the input at 0.3 V, fast mode"] == [
        "+0.00", f"{3 * spread:.2f}", "extracted", "datasheet, offsetcm"]
    assert found["Input offset with the input at VDD - 0.3 V, fast mode"][:2] == ["+0.20", f"{9 * spread:.2f}"]
    assert found["Input offset with the input at VDD/2, slow mode"][:2] == ["+0.10", f"{15 * spread:.2f}"]


@pytest.mark.parametrize("kind, match", [
    ({"skip_sample": 3}, "lacks samples 3"),
    ({"skip_figure": "offset_high_slow_mv"}, "tt_sample_2 printed no offset_high_slow_mv"),
    ({"folders": ["tt"]}, "is no mismatch sample at tt"),
    ({"folders": ["ss_cold_sample_5"]}, "is no mismatch sample at tt"),
    ({"count": 1}, "1 mismatch samples"),
])
def test_offset_rows_fail_on_a_missing_sample_or_figure(runs, kind, match):
    write_offset_samples(runs, **kind)
    with pytest.raises(DatasheetError, match=match):
        datasheet.offset_rows()


def test_offset_rows_fail_on_a_garbled_figure(runs):
    write_offset_samples(runs)
    log = runs / "datasheet.sim.offsetcm" / "spec" / "offsetcm" / "tt_sample_4" / "run.log"
    log.write_text(log.read_text().replace("offset_mid_fast_mv  =  ", "offset_mid_fast_mv  =  nan "))
    with pytest.raises(DatasheetError, match="offset_mid_fast_mv"):
        datasheet.offset_rows()


def test_offset_rows_fail_without_the_run(runs):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.offset_rows()


# specification rows

SPECS = [
    {"name": "gain_fast", "min": 80, "unit": "dB", "about": "Open-loop DC gain, fast mode"},
    {"name": "pga_gain", "max": 0.2, "unit": "%", "about": "DC gain error of every gain setting"},
]


def spec_values(*rows):
    return [{"row": row, "where": where, "value": value, "unit": ""} for row, where, value in rows]


def test_spec_row_missing_from_the_runs_is_pending_only_when_the_list_holds_it():
    rows = spec_values(*(("gain_fast", corner, 100 - index) for index, corner in enumerate(datasheet.CORNERS)))
    lines = datasheet.spec_lines(rows, SPECS, {"pga_gain"})
    assert lines[0][-1] == "met" and lines[0][2:-1] == ["100", "99", "98", "97"]
    assert lines[1] == ["DC gain error of every gain setting", "at most 0.2 %"] + ["not measured"] * 4 + ["pending"]
    with pytest.raises(DatasheetError, match="pga_gain"):
        datasheet.spec_lines(rows, SPECS, set())


def test_pending_rows_of_this_configuration(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "meerkat:spec:pga_gain   not built yet: meerkat_pga\n"
        "meerkat_core:spec:ugf_fast_extracted   another configuration\n\n"
        "meerkat_ladder   not built yet: the gain ladder\n"
    )
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.pending_rows() == {"pga_gain"}
    (tmp_path / "signoff" / "pending").unlink()
    with pytest.raises(DatasheetError, match="pending"):
        datasheet.pending_rows()
