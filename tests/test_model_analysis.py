import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import analysis  # noqa: E402

T = analysis.PERIOD


def test_lock_time_is_the_start_of_the_last_high_stretch():
    edges = T * np.arange(10)
    lock = np.array([0, 0, 1, 1, 0, 1, 1, 1, 1, 1])
    assert analysis.lock_time(edges, lock) == pytest.approx(5 * T)
    assert np.isnan(analysis.lock_time(edges, lock[::-1]))


def test_lock_held_over_a_window():
    edges = T * np.arange(10)
    lock = np.array([0, 1, 1, 1, 1, 1, 1, 1, 0, 0])
    assert analysis.lock_held(lock, T, 7 * T, edges) == 1
    assert analysis.lock_held(lock, T, 8 * T, edges) == 0
    with pytest.raises(analysis.AnalysisError):
        analysis.lock_held(lock, 20 * T, 30 * T, edges)


def test_slips_and_peak_error():
    error = np.array([1e-12, -30e-12, 20e-12])
    assert analysis.slips(error) == 0
    assert analysis.peak_error(error) == pytest.approx(30e-12)
    assert analysis.slips(np.array([0.0, 0.6 * T, 1.2 * T])) == 1
    assert analysis.slips(np.array([0.0, -0.6 * T])) == 1


def test_band_jitter_of_sines_inside_and_outside_the_band():
    n = 2 ** 15
    t = np.arange(n) / analysis.F_REF
    inside = 1e-12 * np.sin(2 * np.pi * 1.234e6 * t)             # rms 0.707 ps
    outside = 5e-12 * np.sin(2 * np.pi * 45e6 * t) + 3e-12 * np.sin(2 * np.pi * 2e3 * t)
    assert analysis.band_jitter(inside) == pytest.approx(1e-12 / np.sqrt(2), rel=0.02)
    assert analysis.band_jitter(inside + outside) == pytest.approx(1e-12 / np.sqrt(2), rel=0.05)


def test_band_jitter_of_white_noise():
    rng = np.random.default_rng(3)
    sigma = 1e-12
    samples = sigma * rng.standard_normal(2 ** 16)
    # A white sequence spreads its variance evenly up to 50 MHz, so 40 MHz of it carries 0.8
    expected = sigma * np.sqrt((40e6 - 10e3) / 50e6)
    assert analysis.band_jitter(samples) == pytest.approx(expected, rel=0.03)


def test_a_frequency_offset_is_not_jitter():
    samples = 1e-15 * np.arange(2 ** 15)
    assert analysis.band_jitter(samples) < 1e-18


def test_band_jitter_rejects_short_and_garbled_records():
    with pytest.raises(analysis.AnalysisError):
        analysis.band_jitter(np.zeros(2 ** 14))
    with pytest.raises(analysis.AnalysisError):
        analysis.band_jitter(None)
    record = np.zeros(2 ** 14)
    record[5] = np.nan
    with pytest.raises(analysis.AnalysisError):
        analysis.band_jitter(record)
