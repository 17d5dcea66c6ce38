import numpy as np


class MeasureError(ValueError):
    pass


def _columns(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, rising=True):
    """Crossings of level, rising, falling or, with rising=None, both."""
    time, value = _columns(time, value)
    above = value > level
    if rising is None:
        index = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycle_counts(fast_edges, slow_edges, cycles):
    """DCO cycles in each divided cycle, as the divided period over the DCO period at its start.

    Counting edges inside each divided period would also move with the divider's delay, which
    drifts by tens of picoseconds while its bias settles.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if slow_edges.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} divided edges, got {slow_edges.size}")
    counts = []
    for k in range(cycles):
        after = fast_edges[fast_edges >= slow_edges[k]]
        if after.size < 2:
            raise MeasureError(f"no whole DCO period after divided edge {k}")
        counts.append(int(np.floor((slow_edges[k + 1] - slow_edges[k]) / (after[1] - after[0]) + 0.5)))
    return np.array(counts)


def worst_count(counts, expected):
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no cycle counted")
    return int(counts[np.argmax(np.abs(counts - expected))])


def phase_errors(ref_edges, div_edges, period):
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for t_ref in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        if abs(nearest - t_ref) < period / 2:
            errors.append(nearest - t_ref)
    if not errors:
        raise MeasureError("no divided edge within half a period of a reference edge")
    return np.array(errors)


def correction_sign_ok(errors, fine_codes, cycles):
    """Positive error means the divided edge is late, which must raise the fine code."""
    errors = np.asarray(errors, dtype=float)
    fine_codes = np.asarray(fine_codes, dtype=float)
    if errors.size < cycles + 1 or fine_codes.size < cycles + 1:
        raise MeasureError(f"need {cycles + 1} cycles of phase error and fine code")
    steps = np.diff(fine_codes[:cycles + 1])
    moves = steps[steps != 0]
    if moves.size == 0:
        return 0
    first_right = np.sign(moves[0]) == np.sign(errors[0])
    shrinking = abs(errors[cycles]) < abs(errors[0])
    return int(first_right and shrinking)


def lock_held(time, lock, threshold):
    """1 when the flag starts low, rises once and never falls again."""
    time, lock = _columns(time, lock)
    high = lock > threshold
    rises = np.count_nonzero(~high[:-1] & high[1:])
    falls = np.count_nonzero(high[:-1] & ~high[1:])
    return int(not high[0] and rises == 1 and falls == 0)


def mean_power(time, supply_current, supply_voltage, start, stop):
    time, supply_current = _columns(time, supply_current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(supply_current[inside], time[inside])
    return abs(charge) * supply_voltage / (time[inside][-1] - time[inside][0])


def pfd_skew(time, up, dn, level, ref_edge, div_edge, window=1e-9):
    """Delay of the PFD's dn edge after the divided edge, less that of its up edge after the
    reference edge: where the detector's zero sits against crossings at the PFD's input pins.

    A TDC characterised behind two identical input paths and a loop whose reference and divided
    edges differ in slew see the same up-to-dn time at different pin errors; the difference of
    their skews is that shift.
    """
    up_rises = crossings(time, up, level)
    dn_rises = crossings(time, dn, level)
    after_ref = up_rises[(up_rises >= ref_edge) & (up_rises < ref_edge + window)]
    after_div = dn_rises[(dn_rises >= div_edge) & (dn_rises < div_edge + window)]
    if after_ref.size == 0 or after_div.size == 0:
        raise MeasureError(f"no up edge within {window * 1e9:g} ns of the reference edge at {ref_edge:.4e} s "
                           f"or no dn edge within it of the divided edge at {div_edge:.4e} s")
    return float((after_div[0] - div_edge) - (after_ref[0] - ref_edge))
