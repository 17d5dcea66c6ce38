import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dco_fit  # noqa: E402
import dco_runs  # noqa: E402
from deck import DcoFit  # noqa: E402

KNOWN = DcoFit(a0=0.0816, a1=1.5e-5, a2=2e-8, b0=6.0e-4, b1=4e-8, c0=-7.5e-6, c1=-1e-9, d0=1e-10, e0=6e-9)


def grid():
    coarse, fine, temperature = np.meshgrid([20, 44], [0, 128, 256, 384, 511], [-40, 27, 125], indexing="ij")
    return coarse.ravel(), fine.ravel(), temperature.ravel()


# FIT

def test_fit_recovers_a_known_tank():
    coarse, fine, temperature = grid()
    frequency = KNOWN.frequency(coarse, fine, temperature)
    model = dco_fit.fit(coarse, fine, temperature, frequency)
    for term in dco_fit.TERMS:
        assert getattr(model, term) == pytest.approx(getattr(KNOWN, term), rel=1e-6, abs=1e-15)
    assert np.max(np.abs(dco_fit.residuals(model, coarse, fine, temperature, frequency))) < 1.0


def test_higher_fine_code_raises_and_more_coarse_units_lower_the_frequency():
    assert KNOWN.frequency(30, 300) > KNOWN.frequency(30, 200)
    assert KNOWN.frequency(31, 256) < KNOWN.frequency(30, 256)
    # One LSB: df = -f^3/2 * d(1/f^2)/dfine, about 120 kHz here
    f = KNOWN.frequency(30, 256)
    slope = KNOWN.c0 + 2 * KNOWN.d0 * 256 + KNOWN.e0 * 30
    assert dco_fit.fine_lsb(KNOWN, 30) == pytest.approx(-(f / 1e9) ** 3 / 2 * slope * 1e9, rel=1e-3)


def test_coarse_for_lands_on_the_target():
    units = dco_fit.coarse_for(KNOWN, 3.2e9, 125.0)
    assert KNOWN.frequency(units, 256, 125.0) == pytest.approx(3.2e9, rel=1e-12)


def test_fit_rejects_missing_short_and_garbled_input():
    coarse, fine, temperature = grid()
    frequency = KNOWN.frequency(coarse, fine, temperature)
    with pytest.raises(dco_fit.FitInputError):
        dco_fit.fit(coarse, fine, temperature, None)
    with pytest.raises(dco_fit.FitInputError):
        dco_fit.fit(coarse[:-1], fine, temperature, frequency)
    with pytest.raises(dco_fit.FitInputError):
        dco_fit.fit(coarse, fine, np.full_like(temperature, 27.0), frequency)
    bad = frequency.copy()
    bad[3] = np.nan
    with pytest.raises(dco_fit.FitInputError):
        dco_fit.fit(coarse, fine, temperature, bad)


# TRAPEZOIDAL OFFSET

def test_trap_coefficient_and_correction():
    f0, step, k = 3.2e9, 6.25e-12, 1 / 12
    f_step = f0 * (1 - k * (2 * np.pi * f0 * step) ** 2)
    f_half = f0 * (1 - k * (2 * np.pi * f0 * step / 2) ** 2)
    measured = dco_fit.trap_coefficient(f_step, f_half, step)
    assert measured == pytest.approx(k, rel=0.01)
    assert dco_fit.trap_corrected(f_step, measured, step) == pytest.approx(f0, rel=2e-6)
    # Swapping the two runs gives a negative coefficient, which would raise the frequency
    assert dco_fit.trap_coefficient(f_half, f_step, step) < 0


# FREQUENCY MEASUREMENT

def test_window_frequencies_of_a_known_sine():
    time = np.arange(0, 20e-9, 2e-12)
    frequency = np.where(time < 10e-9, 3.1e9, 3.3e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    crossings = dco_runs.rising_crossings(time, np.sin(phase))
    measured = dco_runs.window_frequencies(crossings, [(2e-9, 9e-9), (12e-9, 19e-9)])
    assert measured[0] == pytest.approx(3.1e9, rel=2e-4)
    assert measured[1] == pytest.approx(3.3e9, rel=2e-4)


def test_falling_crossings_are_not_counted():
    time = np.arange(0, 5e-9, 1e-12)
    crossings = dco_runs.rising_crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.3))
    # sin(w t - 0.3) rises through zero at t = 0.3 / w and every 1 ns after
    assert crossings[0] == pytest.approx(0.3 / (2 * np.pi * 1e9), abs=1e-14)
    assert np.allclose(np.diff(crossings), 1e-9, atol=1e-14)


def test_measurement_rejects_short_and_garbled_waves():
    time = np.arange(0, 2e-9, 1e-12)
    crossings = dco_runs.rising_crossings(time, np.sin(2 * np.pi * 3.2e9 * time))
    with pytest.raises(dco_runs.DcoRunError):
        dco_runs.window_frequencies(crossings, [(0, 1e-9)], cycles=8)
    with pytest.raises(dco_runs.DcoRunError):
        dco_runs.rising_crossings(time, np.full(time.size - 1, 0.1))
    wave = np.sin(2 * np.pi * 3.2e9 * time)
    wave[10] = np.nan
    with pytest.raises(dco_runs.DcoRunError):
        dco_runs.rising_crossings(time, wave)


def test_fine_lines_decode_binary_and_thermometer():
    lines = dco_runs.fine_lines(300)      # 9 x 32 + 12
    assert [lines[f"f{k}"] for k in range(5)] == [0, 0, 1, 1, 0]
    assert sum(lines[f"t{k}"] for k in range(15)) == 9
    assert lines["t8"] == 1 and lines["t9"] == 0
    with pytest.raises(dco_runs.DcoRunError):
        dco_runs.fine_lines(512)
