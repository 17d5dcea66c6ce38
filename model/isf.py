import numpy as np

BINS = 32


class IsfInputError(ValueError):
    pass


# INPUT CHECKS

def _vector(name, values, size=None, minimum=1):
    if values is None:
        raise IsfInputError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise IsfInputError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise IsfInputError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise IsfInputError(f"{name} needs at least {minimum} values, got {array.size}")
    if size is not None and array.size != size:
        raise IsfInputError(f"{name} must have {size} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise IsfInputError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value):
    if value is None:
        raise IsfInputError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise IsfInputError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise IsfInputError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name, value):
    number = _scalar(name, value)
    if number <= 0:
        raise IsfInputError(f"{name} must be positive, got {value!r}")
    return number


def _nonzero(name, value):
    number = _scalar(name, value)
    if number == 0:
        raise IsfInputError(f"{name} must not be zero")
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise IsfInputError(f"{name} must be strictly increasing")
    return array


# WAVEFORM TIMING

def crossing_times(time, voltage, level=0.0):
    """Times at which the voltage rises through level, by cubic interpolation."""
    time = _increasing("time", _vector("time", time, minimum=4))
    voltage = _vector("voltage", voltage, size=time.size)
    level = float(level)

    below = voltage[:-1] < level
    above = voltage[1:] >= level
    starts = np.nonzero(below & above)[0]
    starts = starts[(starts >= 1) & (starts <= time.size - 3)]

    crossings = np.empty(starts.size)
    for index, i in enumerate(starts):
        t = time[i - 1:i + 3]
        v = voltage[i - 1:i + 3] - level
        scale = t[2] - t[1]
        coefficients = np.polyfit((t - t[1]) / scale, v, 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-9].real
        roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
        if roots.size:
            crossings[index] = t[1] + scale * roots[np.argmin(np.abs(roots - 0.5))]
        else:
            crossings[index] = t[1] - v[1] * scale / (v[2] - v[1])
    return crossings


def mean_period(crossings):
    crossings = _increasing("crossings", _vector("crossings", crossings, minimum=3))
    return (crossings[-1] - crossings[0]) / (crossings.size - 1)


def kick_phases(kick_times, *runs):
    """Phase x of each kick in radians, zero at the rising crossing before it.

    With several kicked runs (plus and minus kicks) x is their circular mean.
    """
    kick_times = _increasing("kick_times", _vector("kick_times", kick_times))
    if not runs:
        raise IsfInputError("kick_phases needs the crossings of at least one kicked run")
    pointers = np.zeros(kick_times.size, dtype=complex)
    for crossings in runs:
        crossings = _increasing("crossings", _vector("crossings", crossings, minimum=3))
        before = np.searchsorted(crossings, kick_times) - 1
        if np.any(before < 0) or np.any(before >= crossings.size - 1):
            raise IsfInputError("every kick must lie between two crossings")
        period = crossings[before + 1] - crossings[before]
        pointers += np.exp(2j * np.pi * (kick_times - crossings[before]) / period)
    return np.mod(np.angle(pointers), 2 * np.pi)


def phase_steps(crossings, kick_times, settle_cycles, reference=None):
    """Lasting phase step of each kick, in radians, from rising crossings.

    Around each kick a line with one common slope and a step at the kick is
    fitted to the settled crossings of the interval before and the interval
    after it, so a slow drift of the period does not read as a step. With a
    reference run whose crossings pair up by index, the fit is made to the
    difference of the two. A later crossing is a negative phase step.
    """
    crossings = _increasing("crossings", _vector("crossings", crossings, minimum=3))
    kick_times = _increasing("kick_times", _vector("kick_times", kick_times))
    settle_cycles = _positive("settle_cycles", settle_cycles)
    period = mean_period(crossings)

    timing = crossings
    if reference is not None:
        reference = _increasing("reference", _vector("reference", reference, minimum=3))
        count = min(crossings.size, reference.size)
        timing = crossings[:count] - reference[:count]
        if np.any(np.abs(timing) > 0.25 * period):
            raise IsfInputError("kicked and reference crossings do not pair up within a quarter period")
        crossings = crossings[:count]

    # The interval before the first kick is as long as the others, to keep the start-up out.
    # Each interval ends a quarter cycle before the next kick, since a kick that lands on a
    # crossing already moves it.
    index = np.arange(crossings.size)
    spacing = np.median(np.diff(kick_times)) if kick_times.size > 1 else kick_times[0] - crossings[0]
    starts = np.concatenate(([kick_times[0] - spacing], kick_times)) + settle_cycles * period
    ends = np.concatenate((kick_times - 0.25 * period, [np.inf]))
    settled = [(crossings > start) & (crossings < end) for start, end in zip(starts, ends)]
    for interval, inside in enumerate(settled):
        if np.count_nonzero(inside) < 3:
            raise IsfInputError(f"interval {interval} has fewer than 3 settled crossings")

    steps = np.empty(kick_times.size)
    for k in range(kick_times.size):
        before, after = settled[k], settled[k + 1]
        used = before | after
        design = np.column_stack((np.ones(np.count_nonzero(used)), index[used] - index[used][0],
                                  after[used].astype(float)))
        solution, *_ = np.linalg.lstsq(design, timing[used], rcond=None)
        steps[k] = solution[2]

    omega = 2 * np.pi / period
    return -omega * steps


# IMPULSE SENSITIVITY FUNCTION

def isf_samples(delta_phi, delta_q, qmax):
    """Gamma at each kick: phase step per charge, normalised to the tank's qmax.

    delta_q is one charge for every kick or a charge for each kick, so kicks of both signs can
    share a run.
    """
    delta_phi = _vector("delta_phi", delta_phi)
    qmax = _positive("qmax", qmax)
    if np.ndim(delta_q) == 0:
        delta_q = np.full(delta_phi.size, _nonzero("delta_q", delta_q))
    else:
        delta_q = _vector("delta_q", delta_q, size=delta_phi.size)
        if np.any(delta_q == 0):
            raise IsfInputError("delta_q must not hold a zero charge")
    return delta_phi * qmax / delta_q


def alternating_charges(charge, count):
    """Kick charges of alternating sign, +charge first.

    With neighbouring phases kicked in opposite senses, an error of the step that does not
    change sign with the charge (second order in the kick, or from the time steps around it)
    alternates in Gamma and drops out of its cycle mean.
    """
    charge = _nonzero("charge", charge)
    if not isinstance(count, (int, np.integer)) or count < 2 or count % 2:
        raise IsfInputError(f"count must be an even number of kicks, got {count!r}")
    return charge * (1 - 2 * (np.arange(count) % 2))


def resample_periodic(x, values, bins=BINS):
    """Values at x (radians) moved onto bins evenly spaced phases from 0."""
    x = _vector("x", x, minimum=3)
    values = _vector("values", values, size=x.size)
    grid = 2 * np.pi * np.arange(bins) / bins
    return grid, np.interp(grid, np.mod(x, 2 * np.pi), values, period=2 * np.pi)


def gamma_rms(gamma):
    gamma = _vector("gamma", gamma, minimum=4)
    return float(np.sqrt(np.mean(gamma ** 2)))


def gamma_dc(gamma):
    gamma = _vector("gamma", gamma, minimum=4)
    return float(np.mean(gamma))


def qmax_single_ended(frequency, inductance_differential, swing_peak):
    """Charge swing of one tank node, qmax = C_se * V_peak.

    C_se is the node's capacitance to the virtual ground, twice the
    differential tank capacitance that resonates with the coil.
    """
    frequency = _positive("frequency", frequency)
    inductance_differential = _positive("inductance_differential", inductance_differential)
    swing_peak = _positive("swing_peak", swing_peak)
    omega = 2 * np.pi * frequency
    capacitance_single_ended = 2 / (omega ** 2 * inductance_differential)
    return capacitance_single_ended * swing_peak


# CYCLOSTATIONARY NOISE

def effective_isf(gamma, noise_density):
    """Gamma_eff(x) = Gamma(x) * sqrt(in2(x) / in2_max), with in2 in A^2/Hz at the same phases."""
    gamma = _vector("gamma", gamma, minimum=4)
    noise_density = _vector("noise_density", noise_density, size=gamma.size)
    if np.any(noise_density < 0):
        raise IsfInputError("noise_density must not be negative")
    noise_max = _positive("largest noise_density", np.max(noise_density))
    return gamma * np.sqrt(noise_density / noise_max)


def phase_noise_dbc(gamma, noise_density, qmax, offset):
    """White-noise L(dw) in dBc/Hz for cyclostationary sources.

    L = mean(Gamma(x)^2 * in2(x)) / (2 * qmax^2 * dw^2), the cycle mean taking the
    place of Gamma_rms^2 * in2. in2 is the density of the difference of the
    short-circuit noise currents into the two tank nodes, which counts both nodes
    when Gamma is taken on one of them.
    """
    gamma = _vector("gamma", gamma, minimum=4)
    noise_density = _vector("noise_density", noise_density, size=gamma.size)
    if np.any(noise_density < 0):
        raise IsfInputError("noise_density must not be negative")
    qmax = _positive("qmax", qmax)
    offset = _positive("offset", offset)
    delta_omega = 2 * np.pi * offset
    weighted = np.mean(gamma ** 2 * noise_density)
    sideband = weighted / (2 * qmax ** 2 * delta_omega ** 2)
    if sideband <= 0:
        raise IsfInputError("phase noise is zero: gamma or noise_density holds only zeros")
    return float(10 * np.log10(sideband))


def total_phase_noise_dbc(white_dbc, corner_1f3_hz, offset):
    """L(dw) with its 1/f^3 part: the white term, given at the same offset, times (1 + f_1/f^3 / offset)."""
    white_dbc = _scalar("white_dbc", white_dbc)
    corner_1f3_hz = _scalar("corner_1f3_hz", corner_1f3_hz)
    if corner_1f3_hz < 0:
        raise IsfInputError(f"corner_1f3_hz must not be negative, got {corner_1f3_hz!r}")
    offset = _positive("offset", offset)
    return float(white_dbc + 10 * np.log10(1 + corner_1f3_hz / offset))


def flicker_corner(frequency, density, white_density):
    """1/f corner f_1/f = K / in2_white, with K = (in2(f) - in2_white) * f over the lowest decade."""
    frequency = _increasing("frequency", _vector("frequency", frequency, minimum=3))
    density = _vector("density", density, size=frequency.size)
    white_density = _positive("white_density", white_density)
    lowest = frequency <= 10 * frequency[0]
    if np.count_nonzero(lowest) < 2:
        raise IsfInputError("the sweep needs at least two points in its lowest decade")
    if np.any(density[lowest] < 2 * white_density):
        raise IsfInputError("flicker noise does not dominate the lowest decade, so its corner lies below the sweep")
    flicker = np.median((density[lowest] - white_density) * frequency[lowest])
    return float(flicker / white_density)


def corner_1f3(corner_1f, gamma_dc_value, gamma_rms_value):
    """1/f^3 corner of the phase noise, f_1/f3 = f_1/f * (Gamma_dc / Gamma_rms)^2."""
    corner_1f = _positive("corner_1f", corner_1f)
    gamma_rms_value = _positive("gamma_rms", gamma_rms_value)
    gamma_dc_value = _scalar("gamma_dc", gamma_dc_value)
    return corner_1f * (gamma_dc_value / gamma_rms_value) ** 2
