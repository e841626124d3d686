# ============================================================================
# test_noise.py    Decision noise from a .noise spectrum
# ============================================================================

import math
import sys

import numpy as np
import pytest

from conftest import ROOT
from habrad import noise

sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402

FREQUENCY = np.geomspace(1.0, 1e10, 201)


def test_white_band_rms():
    density = np.full_like(FREQUENCY, 1e-6)
    rms = noise.band_rms(FREQUENCY, density, 1e5, 1e7)
    assert rms == pytest.approx(1e-6 * math.sqrt(1e7 - 1e5), rel=1e-3)


def test_band_order_and_scale():
    density = np.full_like(FREQUENCY, 2e-6)
    low = noise.band_rms(FREQUENCY, density, 1e3, 1e4)
    high = noise.band_rms(FREQUENCY, density, 1e4, 1e6)
    assert high / low == pytest.approx(math.sqrt(99e4 / 9e3), rel=1e-3)


def test_flicker_band_rms():
    # 1/f power gives equal power per decade
    density = 1e-6 / np.sqrt(FREQUENCY)
    rms = noise.band_rms(FREQUENCY, density, 10.0, 1e5)
    assert rms == pytest.approx(1e-6 * math.sqrt(4 * math.log(10)), rel=1e-3)


def test_band_outside_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.band_rms(FREQUENCY, np.ones_like(FREQUENCY), 0.1, 1e3)


def test_garbled_spectrum_fails():
    density = np.ones_like(FREQUENCY)
    density[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.band_rms(FREQUENCY, density, 10.0, 1e3)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(FREQUENCY[::-1], density, 10.0, 1e3)


def test_independent_majority_gain():
    assert noise.majority_gain(1) == 1.0
    assert noise.majority_gain(3) == pytest.approx(1.5)
    assert noise.majority_gain(5) == pytest.approx(1.875)
    assert noise.majority_gain(7) == pytest.approx(2.1875)
    # less than sqrt(N), near sqrt(2N/pi) for many strobes
    assert noise.majority_gain(41) < math.sqrt(41)
    assert noise.majority_gain(41) == pytest.approx(math.sqrt(2 * 41 / math.pi), rel=0.02)


def test_drawn_majority_gain_matches_exact():
    assert noise.majority_gain(5, [1, 0, 0, 0, 0]) == pytest.approx(1.875, rel=0.02)


def test_correlated_votes_gain_less():
    correlated = noise.majority_gain(7, [1, 0.5, 0.25, 0.125, 0.06, 0.03, 0.015])
    assert 1.0 < correlated < 2.1875
    # fully shared noise leaves one decision
    assert noise.majority_gain(3, [1, 0.999, 0.999]) == pytest.approx(1.0, abs=0.1)


def test_even_votes_fail():
    with pytest.raises(noise.NoiseError):
        noise.majority_gain(4)


def test_correlation_of_band_limited_white():
    # white noise from 0 to B correlates as sin(2 pi B t) / (2 pi B t)
    frequency = np.geomspace(1.0, 1e7, 4001)
    density = np.ones_like(frequency)
    lag = 37e-9
    expected = math.sin(2 * math.pi * 1e7 * lag) / (2 * math.pi * 1e7 * lag)
    assert noise.correlation(frequency, density, 1.0, 1e7, lag) == pytest.approx(expected, abs=0.01)
    assert noise.correlation(frequency, density, 1.0, 1e7, 0.0) == pytest.approx(1.0)


def test_decision_noise_of_independent_strobes():
    density = np.full_like(FREQUENCY, 1e-6)
    single = noise.decision_noise(FREQUENCY, density, 1e3, 1e6, 1, 100e-6)
    voted = noise.decision_noise(FREQUENCY, density, 1e3, 1e6, 7, 100e-6)
    assert single == pytest.approx(1e-6 * math.sqrt(1e6 - 1e3), rel=0.01)
    assert single / voted == pytest.approx(2.1875, rel=0.03)


def test_votes_read_from_the_logic(tmp_path):
    rtl = tmp_path / "logic.sv"
    rtl.write_text("    localparam int         VOTES      = 7;\n")
    assert noise_post.votes_of(rtl) == 7
    rtl.write_text("    localparam int VOTED_BITS = 2;\n")
    with pytest.raises(noise.NoiseError):
        noise_post.votes_of(rtl)


def test_early_votes_read_by_name(tmp_path):
    rtl = tmp_path / "logic.sv"
    rtl.write_text("    localparam int         VOTES       = 9;\n"
                   "    localparam int         EARLY_VOTES = 3;\n")
    assert noise_post.votes_of(rtl) == 9
    assert noise_post.votes_of(rtl, "EARLY_VOTES") == 3
    rtl.write_text("    localparam int         VOTES       = 9;\n")
    with pytest.raises(noise.NoiseError):
        noise_post.votes_of(rtl, "EARLY_VOTES")


def test_votes_of_the_project_logic():
    rtl = ROOT / "rtl" / "habrad_cal.sv"
    assert noise_post.votes_of(rtl) % 2 == 1
    assert noise_post.votes_of(rtl, "EARLY_VOTES") % 2 == 1
