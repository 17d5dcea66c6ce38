import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as lm


def square(time, period, delay=0.0):
    return ((np.mod(time - delay, period) < period / 2) & (time >= delay)).astype(float)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, 2e-9, 0.5e-9)
    rising = lm.crossings(time, wave, 0.5, rising=True)
    falling = lm.crossings(time, wave, 0.5, rising=False)
    assert np.allclose(rising, 0.5e-9 + 2e-9 * np.arange(rising.size), atol=2e-12)
    assert np.allclose(falling, 1.5e-9 + 2e-9 * np.arange(falling.size), atol=2e-12)


def test_cycle_counts_catch_wrong_ratio():
    fast = np.arange(0, 200e-9, 1 / 3.2e9)
    slow = np.arange(1e-12, 200e-9, 10e-9)
    assert list(lm.cycle_counts(fast, slow, 10)) == [32] * 10
    double = np.arange(0, 200e-9, 1 / 6.4e9)
    assert list(lm.cycle_counts(double, slow, 10)) == [64] * 10


def test_cycle_counts_ignore_divider_delay():
    period = 1 / 3.2e9
    fast = np.arange(0, 200e-9, period)
    delay = 150e-12 + 25e-12 * np.arange(12)        # a divider whose delay grows every cycle
    slow = 10e-12 + 32 * period * np.arange(12) + delay
    assert list(lm.cycle_counts(fast, slow, 10)) == [32] * 10
    swallowed = slow.copy()
    swallowed[4:] += period                          # one DCO edge lost in the fourth cycle
    assert list(lm.cycle_counts(fast, swallowed, 10)) == [32, 32, 32, 33] + [32] * 6


def test_worst_count_both_orders():
    assert lm.worst_count([32, 31, 32, 34], 32) == 34
    assert lm.worst_count([34, 32, 31, 32], 32) == 34
    assert lm.worst_count([32, 30, 33], 32) == 30


def test_phase_error_sign():
    ref = np.arange(5) * 10e-9
    late = lm.phase_errors(ref, ref + 17.5e-12, 10e-9)
    early = lm.phase_errors(ref, ref - 17.5e-12, 10e-9)
    assert np.allclose(late, 17.5e-12)
    assert np.allclose(early, -17.5e-12)


def test_correction_sign():
    errors = 17.5e-12 * np.exp(-np.arange(12) / 6)
    assert lm.correction_sign_ok(errors, 256 + np.arange(12), 10) == 1
    assert lm.correction_sign_ok(errors, 256 - np.arange(12), 10) == 0
    assert lm.correction_sign_ok(-errors, 256 - np.arange(12), 10) == 1
    growing = 17.5e-12 * np.exp(np.arange(12) / 6)
    assert lm.correction_sign_ok(growing, 256 + np.arange(12), 10) == 0


def test_lock_held():
    time = np.arange(100.0)
    rise_and_hold = (time > 40).astype(float)
    assert lm.lock_held(time, rise_and_hold, 0.5) == 1
    dropped = rise_and_hold.copy()
    dropped[70:75] = 0
    assert lm.lock_held(time, dropped, 0.5) == 0
    assert lm.lock_held(time, np.zeros(100), 0.5) == 0
    assert lm.lock_held(time, np.ones(100), 0.5) == 0


def test_mean_power_known_value():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -5e-3)
    assert lm.mean_power(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(6e-3)
    assert lm.mean_power(time, 2 * current, 1.2, 10e-9, 90e-9) == pytest.approx(12e-3)


def test_garbled_inputs_fail():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.cycle_counts(np.arange(10), [1.0, 2.0], 10)
    with pytest.raises(lm.MeasureError):
        lm.phase_errors([], [1.0], 10e-9)
    with pytest.raises(lm.MeasureError):
        lm.mean_power([0, 1], [1, 1], 1.2, 2, 3)


def pulse(time, rise, width=0.2e-9, edge=20e-12):
    """A PFD output that rises at rise (mid-level) and falls width later."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return up - down


def test_pfd_skew_known_value_and_sign():
    time = np.linspace(0, 4e-9, 40001)
    ref_edge, div_edge = 1.0e-9, 1.03e-9
    up = pulse(time, ref_edge + 60e-12)          # 60 ps from the reference pin
    dn = pulse(time, div_edge + 72e-12)          # 72 ps from the divided pin: dn side 12 ps slower
    assert lm.pfd_skew(time, up, dn, 0.5, ref_edge, div_edge) == pytest.approx(12e-12, abs=0.1e-12)
    assert lm.pfd_skew(time, dn, up, 0.5, div_edge, ref_edge) == pytest.approx(-12e-12, abs=0.1e-12)


def test_pfd_skew_without_an_output_edge_fails():
    time = np.linspace(0, 4e-9, 40001)
    up = pulse(time, 1.06e-9)
    with pytest.raises(lm.MeasureError):
        lm.pfd_skew(time, up, np.zeros_like(time), 0.5, 1.0e-9, 1.03e-9)
    with pytest.raises(lm.MeasureError):
        lm.pfd_skew(time, up, pulse(time, 3.5e-9), 0.5, 1.0e-9, 1.03e-9)   # dn edge outside the window
