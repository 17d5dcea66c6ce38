import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import describing  # noqa: E402

STEP = 6.0                                  # ps
EDGES = STEP * (np.arange(10) - 4)          # mid-rise line, zero at the fifth edge
LEVELS = 2 * np.arange(11) - 9              # half-steps


def closed_form(sigma, mean=0.0):
    """A mid-rise quantiser with thresholds k STEP and a rise of 2 half-steps at each: its gain for
    a Gaussian input is 2 / sigma times the sum of the normal density at each threshold."""
    return 2 / sigma * np.sum(np.exp(-0.5 * ((EDGES - mean) / sigma) ** 2)) / np.sqrt(2 * np.pi)


# QUANTISER

def test_quantise_gives_the_mid_rise_word():
    error = np.array([-100.0, -STEP / 2, -0.01, 0.01, STEP * 1.5, 100.0])
    assert list(describing.quantise(error, EDGES, LEVELS)) == [-9, -1, -1, 1, 3, 11]


@pytest.mark.parametrize("sigma", [0.5, 0.87, 2.0, 6.0])
def test_gaussian_gain_has_the_closed_form(sigma):
    gain = describing.gaussian_gain(0.0, sigma, EDGES, LEVELS)
    assert gain == pytest.approx(closed_form(sigma), rel=1e-9)
    # Far below a step only the zero threshold counts: 2 phi(0) / sigma half-steps a ps
    if sigma < 1:
        assert gain == pytest.approx(2 / (sigma * np.sqrt(2 * np.pi)), rel=1e-6)


def test_gaussian_gain_falls_off_a_threshold_and_tends_to_the_linear_gain():
    assert describing.gaussian_gain(STEP / 2, 0.5, EDGES, LEVELS) < 1e-3 * describing.gaussian_gain(0.0, 0.5, EDGES,
                                                                                                     LEVELS)
    # A wide input sees the average slope of 2 half-steps a step
    assert describing.gaussian_gain(0.0, 2 * STEP, EDGES, LEVELS) == pytest.approx(2 / STEP, rel=0.05)


@pytest.mark.parametrize("sigma", [0.6, 0.87, 1.5])
def test_measured_statistics_give_the_gain_of_a_known_sigma(sigma):
    rng = np.random.default_rng(7)
    error = rng.normal(0.2, sigma, 200000)
    result = describing.detector_gain(error, EDGES, LEVELS)
    assert result["sigma"] == pytest.approx(sigma, rel=0.01)
    assert result["gain"] == pytest.approx(closed_form(sigma, 0.2), rel=0.02)
    # Bussgang's gain equals the density form for a Gaussian input
    assert result["equivalent"] == pytest.approx(closed_form(sigma, 0.2), rel=0.02)
    for wrong in (2 * result["gain"], result["gain"] / 2, -result["gain"]):
        assert wrong != pytest.approx(closed_form(sigma, 0.2), rel=0.1)


def test_a_swapped_word_sign_gives_a_negative_gain():
    rng = np.random.default_rng(3)
    error = rng.normal(0.0, 0.87, 50000)
    words = describing.quantise(error, EDGES, LEVELS)
    assert describing.equivalent_gain(error, words) > 0
    assert describing.equivalent_gain(error, -words) == pytest.approx(-closed_form(0.87), rel=0.03)
    assert describing.gaussian_gain(0.0, 0.87, EDGES, LEVELS[::-1]) < 0


@pytest.mark.parametrize("arguments", [
    (None, 0.87, EDGES, LEVELS),
    (0.0, None, EDGES, LEVELS),
    (0.0, 0.0, EDGES, LEVELS),
    (0.0, -0.87, EDGES, LEVELS),
    (0.0, "wide", EDGES, LEVELS),
    (0.0, 0.87, EDGES, LEVELS[:-1]),
    (0.0, 0.87, EDGES[::-1], LEVELS),
    (0.0, 0.87, None, LEVELS),
    (0.0, np.nan, EDGES, LEVELS),
])
def test_missing_or_garbled_inputs_fail(arguments):
    with pytest.raises(describing.DescribingError):
        describing.gaussian_gain(*arguments)


def test_missing_or_garbled_records_fail():
    with pytest.raises(describing.DescribingError):
        describing.detector_gain(None, EDGES, LEVELS)
    with pytest.raises(describing.DescribingError):
        describing.detector_gain(np.array([0.1, np.nan] * 20), EDGES, LEVELS)
    with pytest.raises(describing.DescribingError):
        describing.detector_gain(np.full(100, 0.3), EDGES, LEVELS)
    with pytest.raises(describing.DescribingError):
        describing.equivalent_gain(np.arange(20.0), np.arange(19.0))


# TONES

def test_tone_transfer_of_a_known_gain_and_delay():
    rate, frequency, count = 100e6, 2.5e6, 4000
    index = np.arange(count)
    tone = 0.25 * np.sin(2 * np.pi * frequency / rate * index)
    delay = 7                                        # samples
    output = 0.6 * 0.25 * np.sin(2 * np.pi * frequency / rate * (index - delay)) + 1e-4 * index + 3.0
    measured = describing.tone_transfer(output, tone, frequency, rate)
    assert abs(measured) == pytest.approx(0.6, rel=1e-4)
    assert np.angle(measured) == pytest.approx(-2 * np.pi * frequency / rate * delay, abs=1e-4)
    assert describing.tone_transfer(-output, tone, frequency, rate) == pytest.approx(-measured, rel=1e-6)


def test_tone_transfer_refuses_part_periods_and_bad_records():
    tone = np.sin(2 * np.pi * 2.5e6 / 100e6 * np.arange(4000))
    with pytest.raises(describing.DescribingError):
        describing.tone_transfer(tone, tone, 2.51e6, 100e6)
    with pytest.raises(describing.DescribingError):
        describing.tone_transfer(tone[:-1], tone, 2.5e6, 100e6)
    with pytest.raises(describing.DescribingError):
        describing.tone_transfer(tone, np.zeros(4000), 2.5e6, 100e6)
    with pytest.raises(describing.DescribingError):
        describing.tone_transfer(tone, tone, 60e6, 100e6)
