import numpy as np

from deck import DcoFit

T_NOMINAL = 27.0
TERMS = ("a0", "a1", "a2", "b0", "b1", "c0", "c1", "d0", "e0")


class FitInputError(ValueError):
    pass


def _samples(coarse, fine, temperature, frequency):
    arrays = [np.asarray(value, dtype=float).ravel() if value is not None else None
              for value in (coarse, fine, temperature, frequency)]
    if any(array is None for array in arrays):
        raise FitInputError("coarse, fine, temperature and frequency are all needed")
    if len({array.size for array in arrays}) != 1:
        raise FitInputError("coarse, fine, temperature and frequency differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitInputError("a sample holds NaN or infinity")
    if np.any(arrays[3] <= 0):
        raise FitInputError("frequencies must be positive")
    return arrays


def design(coarse, fine, temperature):
    """Columns of 1/f^2 (1/GHz^2): a tank capacitance linear in coarse units and in fine LSB, with
    temperature terms. The product term takes the fine bank's smaller share at a smaller swing."""
    dt = temperature - T_NOMINAL
    return np.column_stack([np.ones_like(dt), dt, dt ** 2, coarse, coarse * dt, fine, fine * dt, fine ** 2,
                            coarse * fine])


def fit(coarse, fine, temperature, frequency):
    coarse, fine, temperature, frequency = _samples(coarse, fine, temperature, frequency)
    matrix = design(coarse, fine, temperature)
    if np.unique(temperature).size < 3 or np.unique(coarse).size < 2 or np.unique(fine).size < 3:
        raise FitInputError("the fit needs three temperatures, two coarse codes and three fine codes")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitInputError("the samples do not determine every term of the fit")
    target = (frequency / 1e9) ** -2
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return DcoFit(**dict(zip(TERMS, solution)))


def residuals(model, coarse, fine, temperature, frequency):
    """Measured minus fitted frequency, Hz."""
    coarse, fine, temperature, frequency = _samples(coarse, fine, temperature, frequency)
    return frequency - model.frequency(coarse, fine, temperature)


def fine_lsb(model, coarse, fine=256, temperature=T_NOMINAL):
    """Frequency step of one fine LSB at a code, Hz."""
    return (model.frequency(coarse, fine + 0.5, temperature) - model.frequency(coarse, fine - 0.5, temperature))


def coarse_for(model, target, temperature=T_NOMINAL, fine=256):
    """Coarse units, as a real number, that put fine code `fine` on the target frequency."""
    dt = temperature - T_NOMINAL
    slope = model.b0 + model.b1 * dt + model.e0 * fine
    if slope <= 0:
        raise FitInputError("the fit has coarse units that raise the frequency")
    rest = (model.a0 + model.a1 * dt + model.a2 * dt ** 2 + (model.c0 + model.c1 * dt) * fine
            + model.d0 * fine ** 2)
    return ((target / 1e9) ** -2 - rest) / slope


def trap_coefficient(f_step, f_half, step):
    """k in f_h = f_0 (1 - k (omega h)^2) from one frequency at step h and at h/2 (1/12 in theory)."""
    if f_step <= 0 or f_half <= 0 or step <= 0:
        raise FitInputError("frequencies and step must be positive")
    omega_h = 2 * np.pi * f_half * step
    return (f_half / f_step - 1) / (0.75 * omega_h ** 2)


def trap_corrected(frequency, coefficient, step):
    """Frequency with the trapezoidal error of step h removed."""
    frequency = np.asarray(frequency, dtype=float)
    return frequency / (1 - coefficient * (2 * np.pi * frequency * step) ** 2)
