import numpy as np

F_REF = 100e6
PERIOD = 1 / F_REF


class AnalysisError(ValueError):
    pass


def _series(name, values, minimum=2):
    if values is None:
        raise AnalysisError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise AnalysisError(f"{name} must be a vector of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise AnalysisError(f"{name} holds NaN or infinity")
    return array


# LOCK

def lock_time(edges, lock):
    """Time of the first edge from which the lock flag stays high to the end, or NaN if it falls again."""
    edges = _series("edges", edges)
    lock = _series("lock", lock)
    if edges.size != lock.size:
        raise AnalysisError("edges and lock differ in length")
    high = lock > 0.5
    if not high[-1]:
        return float("nan")
    low = np.nonzero(~high)[0]
    first = 0 if low.size == 0 else low[-1] + 1
    return float(edges[first])


def lock_held(lock, start, stop, edges):
    """1 when the lock flag is high at every edge from start to stop."""
    edges = _series("edges", edges)
    lock = _series("lock", lock)
    inside = (edges >= start) & (edges <= stop)
    if not np.any(inside):
        raise AnalysisError("no edge inside the window")
    return int(np.all(lock[inside] > 0.5))


# RAMP

def slips(error, period=PERIOD):
    """Whole divided cycles that the detector error has moved through: a slip once it passes half a cycle."""
    error = _series("error", error)
    return int(np.max(np.floor(np.abs(error) / period + 0.5)))


def peak_error(error):
    return float(np.max(np.abs(_series("error", error))))


# JITTER

def band_jitter(samples, rate=F_REF, low=10e3, high=40e6):
    """rms of the part of a uniformly sampled time error between low and high, from a Hann-windowed spectrum.

    The mean and a straight line are removed first, which takes out a fixed frequency offset.
    """
    samples = _series("samples", samples, minimum=64)
    if samples.size * low < 2 * rate:
        raise AnalysisError("the record is shorter than two periods of the lowest frequency")
    if high > rate / 2:
        raise AnalysisError("the band passes the Nyquist frequency")
    index = np.arange(samples.size)
    detrended = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft(detrended * window)
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    # One-sided power per bin, scaled so that the bins of a sine add up to its variance
    power = 2 * np.abs(spectrum) ** 2 / np.sum(window ** 2) / samples.size
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.sum(power[inside])))
