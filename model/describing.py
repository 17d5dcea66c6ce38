import numpy as np
from scipy import stats


class DescribingError(ValueError):
    pass


def _vector(name, values, minimum=2):
    if values is None:
        raise DescribingError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DescribingError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise DescribingError(f"{name} must be a vector of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise DescribingError(f"{name} holds NaN or infinity")
    return array


def _quantiser(thresholds, levels):
    thresholds = _vector("thresholds", thresholds, minimum=1)
    levels = _vector("levels", levels)
    if levels.size != thresholds.size + 1:
        raise DescribingError(f"{levels.size} levels for {thresholds.size} thresholds")
    if np.any(np.diff(thresholds) <= 0):
        raise DescribingError("thresholds must rise")
    return thresholds, levels


# QUANTISER

def quantise(signal, thresholds, levels):
    """levels[m], m the number of thresholds that the signal lies above."""
    thresholds, levels = _quantiser(thresholds, levels)
    signal = _vector("signal", signal, minimum=1)
    return levels[np.searchsorted(thresholds, signal, side="left")]


def gaussian_gain(mean, sigma, thresholds, levels):
    """Small-signal gain of the quantiser for a Gaussian input of that mean and sigma: each
    threshold's output step times the input density there (output units per input unit)."""
    thresholds, levels = _quantiser(thresholds, levels)
    mean = _vector("mean", [mean], minimum=1)[0]
    sigma = _vector("sigma", [sigma], minimum=1)[0]
    if sigma <= 0:
        raise DescribingError(f"sigma must be positive, got {sigma}")
    return float(np.sum(np.diff(levels) * stats.norm.pdf(thresholds, mean, sigma)))


def equivalent_gain(signal, output):
    """Covariance of output and input over the variance of the input (Bussgang's gain)."""
    signal = _vector("signal", signal, minimum=16)
    output = _vector("output", output, minimum=16)
    if signal.size != output.size:
        raise DescribingError("signal and output differ in length")
    centred = signal - signal.mean()
    variance = np.mean(centred ** 2)
    if variance <= 0:
        raise DescribingError("the signal does not move")
    return float(np.mean(centred * (output - output.mean())) / variance)


def detector_gain(error, thresholds, levels):
    """Statistics of a record of detector errors and the gains of the quantiser for them."""
    error = _vector("error", error, minimum=16)
    word = quantise(error, thresholds, levels)
    mean, sigma = float(np.mean(error)), float(np.std(error))
    return {"mean": mean, "sigma": sigma, "gain": gaussian_gain(mean, sigma, thresholds, levels),
            "equivalent": equivalent_gain(error, word), "words": word}


# TONES

def tone_transfer(output, tone, frequency, rate):
    """Complex ratio of output to input at one frequency, from records that hold a whole number of
    its periods. A straight line is removed from the output first."""
    output = _vector("output", output, minimum=16)
    tone = _vector("tone", tone, minimum=16)
    if output.size != tone.size:
        raise DescribingError("output and tone differ in length")
    if not 0 < frequency < rate / 2:
        raise DescribingError(f"tone at {frequency} Hz outside 0 to half of {rate} Hz")
    periods = output.size * frequency / rate
    if abs(periods - round(periods)) > 1e-6:
        raise DescribingError(f"the record holds {periods:.4f} periods of the tone, not a whole number")
    index = np.arange(output.size)
    detrended = output - np.polyval(np.polyfit(index, output, 1), index)
    phasor = np.exp(-2j * np.pi * frequency / rate * index)
    reference = np.sum(tone * phasor)
    if abs(reference) == 0:
        raise DescribingError("the tone record holds no tone")
    return complex(np.sum(detrended * phasor) / reference)
