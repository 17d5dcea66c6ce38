import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import linear_loop as loop  # noqa: E402

F_REF = 100e6


def first_order(a):
    """Proportional loop with no latency: x[n+1] = (1 - a) x[n] + a q[n]."""
    return loop.Loop(g=a, kp=1.0, ki=0.0, latency=0.0, f_ref=F_REF)


def full_band():
    return np.geomspace(1.0, F_REF / 2 * 0.99999, 200000)


# LOOP GAIN

def test_loop_gain_of_the_typical_budget():
    # 125 kHz held for 10 ns at 3.2 GHz moves the edge 0.390625 ps, and a half-step of 7 ps is 3.5 ps
    assert loop.edge_shift(125e3, 3.2e9, 10e-9) == pytest.approx(0.390625e-12, rel=1e-12)
    assert loop.loop_gain(125e3, 3.2e9, 7e-12, 10e-9) == pytest.approx(0.390625 / 3.5, rel=1e-12)


def test_loop_gain_rejects_missing_and_signed_inputs():
    with pytest.raises(loop.LoopInputError):
        loop.loop_gain(None, 3.2e9, 7e-12, 10e-9)
    with pytest.raises(loop.LoopInputError):
        loop.loop_gain(125e3, 3.2e9, -7e-12, 10e-9)
    with pytest.raises(loop.LoopInputError):
        loop.loop_gain("fast", 3.2e9, 7e-12, 10e-9)
    with pytest.raises(loop.LoopInputError):
        loop.Loop(g=-0.1, kp=0.625, ki=0.01)


# BANDWIDTH AND PHASE MARGIN

@pytest.mark.parametrize("a", [0.05, 0.2, 0.5])
def test_first_order_bandwidth_and_margin(a):
    # |H|^2 = a^2 / (1 - 2 (1 - a) cos w + (1 - a)^2) = 1/2, and |L| = a / (2 sin(w/2)) = 1 with phase -w/2 - 90
    w3 = np.arccos((1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a)))
    wc = 2 * np.arcsin(a / 2)
    lp = first_order(a)
    assert loop.bandwidth(lp) == pytest.approx(w3 * F_REF / (2 * np.pi), rel=1e-6)
    assert loop.crossover(lp) == pytest.approx(wc * F_REF / (2 * np.pi), rel=1e-6)
    assert loop.phase_margin(lp) == pytest.approx(90 - np.degrees(wc) / 2, abs=1e-6)


def test_closed_loop_passes_low_frequencies_unchanged():
    lp = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64)
    assert abs(lp.closed(1e3) - 1) < 1e-3
    assert abs(lp.error(1e3)) < 1e-3


def test_latency_lowers_the_margin():
    early = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64, latency=0.0)
    late = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64, latency=1.5)
    assert loop.phase_margin(late) < loop.phase_margin(early) - 3


def test_budget_reset_gains_match_the_architecture_range():
    # Kp = 5/8 and Ki = Kp/64 over g = 0.068 to 0.18 and 0 to 1.5 cycles give 0.93 to 2.8 MHz
    low = loop.bandwidth(loop.Loop(0.068, 0.625, 0.625 / 64, 0.0))
    high = loop.bandwidth(loop.Loop(0.18, 0.625, 0.625 / 64, 1.5))
    assert low == pytest.approx(0.93e6, rel=0.01)
    assert high == pytest.approx(2.72e6, rel=0.03)


# JITTER

def test_tdc_quantisation_through_a_first_order_loop():
    a, step = 0.2, 10e-12
    frequency = full_band()
    rms = loop.integrate(frequency, loop.tdc_density(first_order(a), frequency, step), 1.0, F_REF / 2)
    expected = np.sqrt(a * step ** 2 / 12 / (2 - a))
    assert rms == pytest.approx(expected, rel=0.01)


def test_code_quantisation_through_a_first_order_loop():
    a, shift = 0.2, 0.39e-12
    frequency = full_band()
    rms = loop.integrate(frequency, loop.code_density(first_order(a), frequency, shift), 1.0, F_REF / 2)
    expected = np.sqrt(shift ** 2 / 12 / (1 - (1 - a) ** 2))
    assert rms == pytest.approx(expected, rel=0.01)


def test_dco_noise_without_loop_gain_is_the_free_running_integral():
    # With no loop gain the whole 1/f^2 spectrum passes: 2 h (1/f1 - 1/f2) / (2 pi f0)^2
    open_loop = loop.Loop(g=1e-12, kp=1.0, ki=0.0, latency=0.0)
    frequency = loop.jitter_grid()
    pn, f0 = -110.0, 3.2e9
    rms = loop.integrate(frequency, loop.dco_density(open_loop, frequency, pn, 0.0, f0))
    h = 10 ** (pn / 10) * 1e12
    expected = np.sqrt(2 * h * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * f0)
    assert rms == pytest.approx(expected, rel=1e-3)


def test_flicker_corner_raises_the_dco_term():
    lp = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64)
    frequency = loop.jitter_grid()
    white = loop.integrate(frequency, loop.dco_density(lp, frequency, -118, 0.0, 3.2e9))
    with_corner = loop.integrate(frequency, loop.dco_density(lp, frequency, -118, 2e6, 3.2e9))
    assert with_corner > 1.2 * white


def test_block_noise_through_a_first_order_loop():
    a, sigma = 0.2, 0.3e-12
    frequency = full_band()
    rms = loop.integrate(frequency, loop.block_density(first_order(a), frequency, sigma), 1.0, F_REF / 2)
    assert rms == pytest.approx(np.sqrt(a * sigma ** 2 / (2 - a)), rel=0.01)


def test_budget_adds_every_source_in_quadrature():
    lp = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64)
    budget = loop.jitter_budget(lp, 7e-12, 0.39e-12, -118, 2e5, 3.2e9, {"refbuf": 0.1e-12, "divider": 0.05e-12})
    parts = [value for key, value in budget.items() if key != "total"]
    assert budget["total"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-12)
    assert set(budget) == {"tdc", "code", "dco", "block_refbuf", "block_divider", "total"}


def test_budget_rejects_missing_and_garbled_inputs():
    lp = loop.Loop(g=0.11, kp=0.625, ki=0.625 / 64)
    with pytest.raises(loop.LoopInputError):
        loop.jitter_budget(lp, 7e-12, 0.39e-12, -118, 2e5, 3.2e9, {})
    with pytest.raises(loop.LoopInputError):
        loop.jitter_budget(lp, None, 0.39e-12, -118, 2e5, 3.2e9, {"refbuf": 1e-13})
    with pytest.raises(loop.LoopInputError):
        loop.jitter_budget(lp, 7e-12, 0.39e-12, float("nan"), 2e5, 3.2e9, {"refbuf": 1e-13})
    with pytest.raises(loop.LoopInputError):
        loop.integrate([1.0, 2.0], [1.0], 1.0, 2.0)
    with pytest.raises(loop.LoopInputError):
        lp.open(60e6)
