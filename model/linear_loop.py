from dataclasses import dataclass

import numpy as np
from scipy import optimize

F_REF = 100e6
JITTER_LOW = 10e3
JITTER_HIGH = 40e6
GRID_POINTS = 4000


class LoopInputError(ValueError):
    pass


# INPUT CHECKS

def _number(name, value):
    if value is None:
        raise LoopInputError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopInputError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise LoopInputError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise LoopInputError(f"{name} must be positive, got {value!r}")
    return number


def _not_negative(name, value):
    number = _number(name, value)
    if number < 0:
        raise LoopInputError(f"{name} must not be negative, got {value!r}")
    return number


# LOOP GAIN

def edge_shift(fine_lsb, f_dco, ref_period):
    """Seconds that one fine LSB held for one reference cycle moves the divided edge."""
    fine_lsb = _positive("fine_lsb", fine_lsb)
    f_dco = _positive("f_dco", f_dco)
    ref_period = _positive("ref_period", ref_period)
    return ref_period * fine_lsb / f_dco


def loop_gain(fine_lsb, f_dco, tdc_step, ref_period):
    """g in TDC half-steps per reference cycle per fine LSB."""
    tdc_step = _positive("tdc_step", tdc_step)
    return edge_shift(fine_lsb, f_dco, ref_period) / (tdc_step / 2)


# TRANSFER FUNCTIONS

@dataclass(frozen=True)
class Loop:
    """Sampled PI loop: word w, integrator I += ki*w, code = I + kp*w, code applied latency cycles
    after the reference edge that measured it, DCO integrating the code into the divided edge."""

    g: float
    kp: float
    ki: float
    latency: float = 0.5
    f_ref: float = F_REF

    def __post_init__(self):
        _positive("g", self.g)
        _positive("kp", self.kp)
        _not_negative("ki", self.ki)
        _not_negative("latency", self.latency)
        _positive("f_ref", self.f_ref)

    def z(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency <= 0) or np.any(frequency >= self.f_ref / 2):
            raise LoopInputError("frequencies must lie between 0 and half the reference frequency")
        return np.exp(2j * np.pi * frequency / self.f_ref)

    def filter(self, z):
        return self.kp + self.ki / (1 - 1 / z)

    def hold(self, z):
        """A code that changes a fraction of the way into a cycle acts partly in this cycle and partly in the next."""
        whole = np.floor(self.latency)
        part = self.latency - whole
        return z ** -whole * ((1 - part) + part / z)

    def open(self, frequency):
        z = self.z(frequency)
        return self.g * self.filter(z) * self.hold(z) / (z - 1)

    def closed(self, frequency):
        gain = self.open(frequency)
        return gain / (1 + gain)

    def error(self, frequency):
        return 1 / (1 + self.open(frequency))

    def code_path(self, frequency):
        """Divided-edge shift, in LSB-cycles, per LSB of code error, with the loop closed."""
        z = self.z(frequency)
        return self.hold(z) / (z - 1) * self.error(frequency)


def _grid(f_ref, low=1e3):
    return np.geomspace(low, f_ref / 2 * 0.999, GRID_POINTS)


def bandwidth(loop):
    """Closed-loop -3 dB frequency: the first point above which |H| stays under 1/sqrt(2)."""
    grid = _grid(loop.f_ref)
    level = np.abs(loop.closed(grid)) - 1 / np.sqrt(2)
    if level[0] <= 0:
        raise LoopInputError("the closed loop is already below -3 dB at the lowest frequency")
    below = np.nonzero(level <= 0)[0]
    if below.size == 0:
        raise LoopInputError("the closed loop never falls 3 dB below the reference Nyquist frequency")
    k = below[0]
    return optimize.brentq(lambda f: abs(loop.closed(f)) - 1 / np.sqrt(2), grid[k - 1], grid[k])


def crossover(loop):
    grid = _grid(loop.f_ref)
    level = np.abs(loop.open(grid)) - 1
    below = np.nonzero(level <= 0)[0]
    if level[0] <= 0 or below.size == 0:
        raise LoopInputError("the open-loop gain does not cross unity below the reference Nyquist frequency")
    k = below[0]
    return optimize.brentq(lambda f: abs(loop.open(f)) - 1, grid[k - 1], grid[k])


def phase_margin(loop):
    """180 degrees plus the open-loop phase at unity gain, unwrapped from low frequency."""
    f_cross = crossover(loop)
    grid = np.concatenate([_grid(loop.f_ref)[:-1], [f_cross]])
    grid = np.sort(grid[grid <= f_cross])
    phase = np.unwrap(np.angle(loop.open(grid)))
    return float(180 + np.degrees(phase[-1]))


# JITTER

def integrate(frequency, density, f_low=JITTER_LOW, f_high=JITTER_HIGH):
    """rms of a one-sided density (unit^2/Hz) from f_low to f_high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise LoopInputError("frequency and density must be vectors of one length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise LoopInputError("density must be finite and not negative")
    inside = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(inside) < 2:
        raise LoopInputError("fewer than two points inside the integration band")
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def jitter_grid(f_low=JITTER_LOW, f_high=JITTER_HIGH):
    return np.geomspace(f_low, f_high, GRID_POINTS)


def tdc_density(loop, frequency, tdc_step):
    """Quantisation of a mid-rise word, uniform over one step, seen through the closed loop."""
    tdc_step = _positive("tdc_step", tdc_step)
    variance = tdc_step ** 2 / 12
    return 2 * variance / loop.f_ref * np.abs(loop.closed(frequency)) ** 2


def code_density(loop, frequency, shift_per_lsb):
    """Rounding of the fine code, uniform over one LSB, integrated by the DCO."""
    shift_per_lsb = _positive("shift_per_lsb", shift_per_lsb)
    variance = shift_per_lsb ** 2 / 12
    return 2 * variance / loop.f_ref * np.abs(loop.code_path(frequency)) ** 2


def dco_density(loop, frequency, pn_white_dbc, corner_1f3, f_dco, offset=1e6):
    """L(f) = L_white(offset) (offset/f)^2 (1 + f_1/f3 / f), as time error, high-passed by the loop."""
    pn_white_dbc = _number("pn_white_dbc", pn_white_dbc)
    corner_1f3 = _not_negative("corner_1f3", corner_1f3)
    f_dco = _positive("f_dco", f_dco)
    frequency = np.asarray(frequency, dtype=float)
    sideband = 10 ** (pn_white_dbc / 10) * (offset / frequency) ** 2 * (1 + corner_1f3 / frequency)
    phase = 2 * sideband
    return phase / (2 * np.pi * f_dco) ** 2 * np.abs(loop.error(frequency)) ** 2


def block_density(loop, frequency, edge_rms):
    """White time noise of rms edge_rms on every detector edge, seen through the closed loop."""
    edge_rms = _not_negative("edge_rms", edge_rms)
    return 2 * edge_rms ** 2 / loop.f_ref * np.abs(loop.closed(frequency)) ** 2


def jitter_budget(loop, tdc_step, shift_per_lsb, pn_white_dbc, corner_1f3, f_dco, block_rms):
    """rms jitter in seconds of each source, 10 kHz to 40 MHz, and their root sum of squares."""
    frequency = jitter_grid()
    budget = {
        "tdc": integrate(frequency, tdc_density(loop, frequency, tdc_step)),
        "code": integrate(frequency, code_density(loop, frequency, shift_per_lsb)),
        "dco": integrate(frequency, dco_density(loop, frequency, pn_white_dbc, corner_1f3, f_dco)),
    }
    if not block_rms:
        raise LoopInputError("block_rms is missing")
    for name, rms in block_rms.items():
        budget[f"block_{name}"] = integrate(frequency, block_density(loop, frequency, rms))
    budget["total"] = float(np.sqrt(sum(value ** 2 for value in budget.values())))
    return budget
