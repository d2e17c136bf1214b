import math

import pytest

from meerkat import design


# Sizing

def test_width_from_density():
    assert design.width(100e-6, 5e-6) == pytest.approx(20.0, rel=1e-12)


def test_gm_and_drain_resistance():
    assert design.gm(15, 20e-6) == pytest.approx(300e-6, rel=1e-12)
    assert design.drain_resistance(50, 1e-4) == pytest.approx(5e5, rel=1e-12)
    assert design.intrinsic_gain(10, 5) == pytest.approx(50, rel=1e-12)


# Gain

def test_cascode_and_folded_cascode():
    assert design.cascode_resistance(1e-3, 1e5, 1e5) == pytest.approx(1.02e7, rel=1e-12)
    assert design.folded_cascode_rout(1e-3, 1e5, 1e5, 1e-3, 1e5, 1e5) == pytest.approx(5.1e6, rel=1e-12)


def test_two_stage_gain():
    # 1e-4 S * 1 Mohm * 1e-3 S * (200 kohm || 200 kohm) = 100 * 100
    gain = design.two_stage_gain(1e-4, 1e6, 1e-3, 2e5, r_load=2e5)
    assert gain == pytest.approx(1e4, rel=1e-12)
    assert design.db(gain) == pytest.approx(80.0, abs=1e-9)


# Frequency response

def test_unity_gain_frequency_and_poles():
    assert design.unity_gain_frequency(2 * math.pi * 1e-4, 1e-12) == pytest.approx(100e6, rel=1e-12)
    assert design.load_pole(2 * math.pi * 1e-3, 20e-12) == pytest.approx(50e6, rel=1e-12)
    assert design.folding_pole(2 * math.pi * 1e-4, 100e-15) == pytest.approx(1e9, rel=1e-12)


def test_phase_margin():
    assert design.phase_margin(10e6, [10e6]) == pytest.approx(45.0, abs=1e-9)
    assert design.phase_margin(10e6, [22e6]) == pytest.approx(65.556, abs=1e-3)
    assert design.phase_margin(10e6, [22e6], rhp_zeros=[100e6]) == pytest.approx(59.845, abs=1e-3)
    assert design.phase_margin(10e6, []) == 90


# Noise, headroom and offset

def test_input_noise_density():
    assert design.input_noise_density(1e-3) == pytest.approx(4.7012e-9, rel=1e-4)
    assert design.input_noise_density(1e-3, [1e-3]) == pytest.approx(4.7012e-9 * math.sqrt(2), rel=1e-4)
    assert design.input_noise_density(1e-3, gamma=1) == pytest.approx(4.7012e-9 * math.sqrt(1.5), rel=1e-4)


def test_headroom():
    assert design.vdsat(10) == pytest.approx(0.2, rel=1e-12)
    assert design.stack_margin(3.3, [10, 10], drops=[0.8]) == pytest.approx(2.1, rel=1e-12)


def test_offset():
    assert design.vt_mismatch(design.A_VT_NMOS, 10, 1) == pytest.approx(7e-3 / math.sqrt(10), rel=1e-12)
    assert design.vt_mismatch(design.A_VT_PMOS, 4, 4) == pytest.approx(1.125e-3, rel=1e-12)
    assert design.offset_sigma(3e-3, [(4e-3, 1.0)]) == pytest.approx(5e-3, rel=1e-12)
    assert design.offset_sigma(3e-3, [(4e-3, 0.5)]) == pytest.approx(math.sqrt(13) * 1e-3, rel=1e-12)
