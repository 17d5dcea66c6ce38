import numpy as np
from scipy.special import ndtr

import loop_measure

ARBITERS = 10
CODES = ARBITERS + 1
ZERO_ARBITER = 4           # q4 rising moves the word from -1 to +1
THRESHOLD_SPAN = 15e-12    # the arbiters' shared threshold is sought within +-15 ps
THRESHOLD_PRIOR = 2e-12    # and taken to lie this close to zero before the brackets say more
ARBITER_OFFSET = 1e-12     # spread of one arbiter's threshold about the shared one
PILOT_ARBITERS = (2, 5, 8) # searched first, to settle the shared threshold


class MeasureError(ValueError):
    pass


# RAW FILES

def read_raw(path):
    """Vectors of a binary ngspice raw file with one real plot, by lower-case name."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                name = parts[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex plot")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count * points}")
    table = body.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


# EDGES

def crossings(time, value, level, rising=True):
    try:
        return loop_measure.crossings(time, value, level, rising)
    except loop_measure.MeasureError as error:
        raise MeasureError(str(error)) from None


def level_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, value))


# CONVERSIONS

def require(waves, extra):
    """Fail unless waves holds time, ref, div, done, up_hold, q0..q9 and the extra vectors."""
    needed = ["time", "ref", "div", "done", "up_hold"] + [f"q{k}" for k in range(ARBITERS)] + list(extra)
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError("missing vectors: " + ", ".join(missing))


def conversions(waves, vdd, cycles):
    """One record a reference cycle: the input, the word at capture and the clear timing.

    waves holds time, ref, div, clk_ctl, clr_b (the TDC's internal clear), done, up_hold and q0..q9.
    The input is the divided edge less the reference edge at the PFD pins, and the word is read
    at the rising edge of clk_ctl that follows the reference edge.
    """
    require(waves, ["clk_ctl", "clr_b"])
    time = waves["time"]
    half = vdd / 2
    ref = crossings(time, waves["ref"], half, rising=True)
    div = crossings(time, waves["div"], half, rising=True)
    clock = crossings(time, waves["clk_ctl"], half, rising=True)
    release = crossings(time, waves["clr_b"], half, rising=True)
    outputs = [f"q{k}" for k in range(ARBITERS)] + ["done", "up_hold"]
    changes = np.sort(np.concatenate([crossings(time, waves[name], half, rising=None) for name in outputs]))
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} reference edges for {cycles} cycles and the next edge")
    records = []
    for k in range(cycles):
        start, end = ref[k], ref[k + 1]
        period = end - start
        own_div = div[(div > start - 0.2 * period) & (div < end - 0.2 * period)]
        own_clock = clock[(clock > start) & (clock < end)]
        if own_div.size != 1 or own_clock.size != 1:
            raise MeasureError(f"cycle {k}: {own_div.size} divided edges and {own_clock.size} clk_ctl edges")
        capture = own_clock[0]
        later_changes = changes[(changes > capture) & (changes < end)]
        own_release = release[(release > capture) & (release < end)]
        levels = np.array([level_at(time, waves[name], capture) for name in outputs])
        bits = levels[:ARBITERS] > half
        records.append({
            "reference": start,
            "input": own_div[0] - start,
            "bits": bits,
            "ones": int(bits.sum()),
            "done": bool(levels[ARBITERS] > half),
            "up_hold": bool(levels[ARBITERS + 1] > half),
            "settled": bool(np.all((levels < 0.2 * vdd) | (levels > 0.8 * vdd))),
            "hold": later_changes[0] - capture if later_changes.size else None,
            "margin": end - own_release[-1] if own_release.size else None,
            "clear_end": own_release[-1] - start if own_release.size else None,
        })
    return records


def capture(waves, vdd, at):
    """The record of a run that holds a single conversion, with the word read at time at.

    It has the keys of conversions() with no hold or margin, as the run stops before the clear,
    and the stage residuals when the taps were saved.
    """
    require(waves, [])
    time = waves["time"]
    half = vdd / 2
    ref = crossings(time, waves["ref"], half, rising=True)
    div = crossings(time, waves["div"], half, rising=True)
    if ref.size != 1 or div.size != 1 or at <= max(ref[0], div[0]):
        raise MeasureError(f"{ref.size} reference and {div.size} divided edges before capture, one of each needed")
    return {"reference": ref[0], "input": div[0] - ref[0], **read_word(waves, vdd, at), "hold": None, "margin": None,
            "residuals": residuals(waves, vdd)}


def read_word(waves, vdd, at):
    """q0..q9, done and up_hold at time at, and whether every one of them was at a logic level."""
    require(waves, [])
    half = vdd / 2
    outputs = [f"q{k}" for k in range(ARBITERS)] + ["done", "up_hold"]
    levels = np.array([level_at(waves["time"], waves[name], at) for name in outputs])
    bits = levels[:ARBITERS] > half
    return {
        "bits": bits,
        "ones": int(bits.sum()),
        "done": bool(levels[ARBITERS] > half),
        "up_hold": bool(levels[ARBITERS + 1] > half),
        "settled": bool(np.all((levels < 0.2 * vdd) | (levels > 0.8 * vdd))),
    }


def residuals(waves, vdd):
    """Stage k's fast tap less its slow tap at vdd/2, the time arbiter k decides on, or None
    when the taps were not saved or did not both rise."""
    values = []
    for k in range(ARBITERS):
        data = waves.get(f"xst{k}.data", waves.get(f"xst{k}_data"))   # schematic or extracted name
        ref = waves.get(f"xst{k}.ref", waves.get(f"xst{k}_ref"))
        if data is None or ref is None:
            return None
        data_rise = crossings(waves["time"], data, vdd / 2, rising=True)
        ref_rise = crossings(waves["time"], ref, vdd / 2, rising=True)
        if data_rise.size != 1 or ref_rise.size != 1:
            return None
        values.append(ref_rise[0] - data_rise[0])
    return np.array(values)


def pfd_release(waves, vdd, records):
    """Median time from the divided edge to the fall of up, over the conversions whose divided
    edge came after the reference edge: how long the PFD outputs stay high after the later edge."""
    require(waves, ["up"])
    time = waves["time"]
    falls = crossings(time, waves["up"], vdd / 2, rising=False)
    delays = []
    for record in records:
        if record["input"] <= 0:
            continue
        edge = record["reference"] + record["input"]
        after = falls[falls > edge]
        if not after.size:
            raise MeasureError(f"up never falls after the divided edge at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("no conversion with the divided edge after the reference edge")
    return float(np.median(delays))


def clear_end(records):
    """Median end of the TDC's own clear after the reference edge, over the conversions of one run."""
    ends = [record.get("clear_end") for record in records]
    if not ends or any(end is None for end in ends):
        raise MeasureError("a conversion has no clear release before the next reference edge")
    return float(np.median(ends))


def late_inputs(end, release, first, last, step, fine, window, margin):
    """Divided-edge lags of the late sweep, in s, rounded to 0.1 ps, and the fine window.

    Every step from first to last, and every fine step across the end of the clear, from window
    before it to window after it. The fine steps start earlier where the PFD outputs stay high
    for longer than window after the divided edge, at margin before the lag whose outputs fall
    as the clear ends (end less release).
    """
    if not (0 < fine <= step and first < last and release >= 0 and window > 0 and margin >= 0):
        raise MeasureError("late sweep needs 0 < fine <= step, first < last, release >= 0, window > 0 and margin >= 0")
    low, high = max(first, min(end - window, end - release - margin)), min(last, end + window)
    if low > high:
        raise MeasureError(f"the clear ends at {end * 1e9:.3f} ns, outside the sweep")
    coarse = np.arange(first, last + step / 2, step)
    outside = coarse[(coarse <= last) & ((coarse < low) | (coarse > high))]
    dense = low + fine * np.arange(int(np.ceil((high - low) / fine - 1e-9)) + 1)
    lags = np.concatenate([outside, np.minimum(dense, high), [last]])
    return sorted({round(float(lag) * 1e13) / 1e13 for lag in lags}), (low, high)


def late_ok(record):
    """True when a late word is a thermometer code and decodes as the reference leading."""
    return thermometer(record["bits"]) and word(record) > 0


def word(record):
    """The logic's word in half-steps: 2m - 9, or +11 and -9 by up_hold when done is low."""
    if record["done"]:
        return 2 * record["ones"] - 9
    return 11 if record["up_hold"] else -9


def thermometer(bits):
    """True when the ones of a word are q0..q(m-1) with no gap."""
    bits = np.asarray(bits, dtype=bool)
    ones = int(bits.sum())
    return bool(np.all(bits[:ones]) and not np.any(bits[ones:]))


# BRACKETS

def brackets(inputs, words):
    """For each arbiter, the largest input that read 0 and the least input that read 1.

    An arbiter that read 1 below an input where it read 0 is not monotonic and raises.
    """
    inputs = np.asarray(inputs, dtype=float)
    words = np.asarray(words, dtype=bool)
    if inputs.ndim != 1 or words.shape != (inputs.size, ARBITERS):
        raise MeasureError(f"need one {ARBITERS}-bit word for each input")
    low = np.full(ARBITERS, -np.inf)
    high = np.full(ARBITERS, np.inf)
    for k in range(ARBITERS):
        zeros = inputs[~words[:, k]]
        ones = inputs[words[:, k]]
        if zeros.size:
            low[k] = zeros.max()
        if ones.size:
            high[k] = ones.min()
        if zeros.size and ones.size and low[k] >= high[k]:
            raise MeasureError(f"arbiter {k} read 1 at {high[k] * 1e12:.2f} ps and 0 at {low[k] * 1e12:.2f} ps")
    return low, high


def next_inputs(low, high, resolution, predicted=None):
    """Inputs that narrow every bracket still wider than the resolution, one for each distinct bracket.

    Without a prediction, or once a bracket is within twice the resolution, the input halves it.
    Otherwise it goes to the predicted edge, kept one resolution inside the bracket, so that the
    next input on the side the word shows can close it. A prediction just outside the bracket
    still goes one resolution inside, as the residuals scatter by about 0.2 ps.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("an arbiter has no bracket yet")
    wanted = set()
    for k, (a, b) in enumerate(zip(low, high)):
        if b - a <= resolution * (1 + 1e-9):   # a + resolution less a may round above it
            continue
        guess = None if predicted is None else predicted[k]
        if guess is None or not np.isfinite(guess) or b - a <= 2 * resolution:
            wanted.add((a + b) / 2)
        else:
            wanted.add(float(np.clip(guess, a + resolution, b - resolution)))
    return sorted(wanted)


def predict_edges(records, low, high):
    """Each arbiter's edge from the residual of the conversion nearest to it, or None without residuals.

    The residual of stage k moves one for one with the input, and arbiter k turns on where it
    crosses the arbiter's threshold. The thresholds share one value and differ by the arbiter's
    own offset, about 1 ps at slow under mismatch, but the shared value itself moved by 3 ps on
    the drawn line. Each bracket confines its arbiter's threshold between the residuals of the
    conversions at its ends, and the shared value is the most likely one for all those
    intervals, with offsets of ARBITER_OFFSET about it and THRESHOLD_PRIOR about zero.
    """
    if not records or any(record.get("residuals") is None for record in records):
        return None
    inputs = np.array([record["programmed"] for record in records])
    table = np.array([record["residuals"] for record in records])
    finite = np.flatnonzero(np.isfinite(low) & np.isfinite(high))
    below = table[np.argmin(np.abs(inputs[:, None] - low[finite]), axis=0), finite]
    above = table[np.argmin(np.abs(inputs[:, None] - high[finite]), axis=0), finite]
    lower, upper = np.minimum(below, above), np.maximum(below, above)
    candidates = np.arange(-THRESHOLD_SPAN, THRESHOLD_SPAN, 0.05e-12)[:, None]
    chance = ndtr((upper - candidates) / ARBITER_OFFSET) - ndtr((lower - candidates) / ARBITER_OFFSET)
    score = np.log(np.maximum(chance, 1e-300)).sum(axis=1) - 0.5 * (candidates[:, 0] / THRESHOLD_PRIOR) ** 2
    threshold = float(candidates[np.argmax(score), 0])
    nearest = np.argmin(np.abs(table - threshold), axis=0)
    return inputs[nearest] + threshold - table[nearest, np.arange(ARBITERS)]


def guided_inputs(records, low, high, resolution):
    """next_inputs at the predicted edges, for the pilot arbiters alone until the shared
    threshold rests on as many brackets within twice the resolution.

    Without the pilots, the shared threshold of the drawn line, 3 ps off zero, cost most of its
    edges two extra conversions.
    """
    predicted = predict_edges(records, low, high)
    if predicted is None:
        return next_inputs(low, high, resolution)
    if np.sum(high - low <= 2 * resolution) < len(PILOT_ARBITERS):
        pilots = np.isin(np.arange(ARBITERS), PILOT_ARBITERS)
        return next_inputs(np.where(pilots, low, 0.0), np.where(pilots, high, 0.0), resolution,
                           np.where(pilots, predicted, np.nan))
    return next_inputs(low, high, resolution, predicted)


# FIGURES

def figures(low, high):
    """Code edges, bins and the zero from brackets, each edge at its bracket's middle."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != (ARBITERS,) or high.shape != (ARBITERS,):
        raise MeasureError(f"need {ARBITERS} brackets")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("an arbiter was never seen on both sides of its edge")
    edges = (low + high) / 2
    bins = np.diff(edges)
    return {
        "edges": edges,
        "bins": bins,
        "step_max": float(bins.max()),
        "step_min": float(bins.min()),
        "step_mean": float((edges[-1] - edges[0]) / (ARBITERS - 1)),
        "zero": float(edges[ZERO_ARBITER]),
        "range_low": float(edges[0]),
        "range_high": float(edges[-1]),
        "resolution": float((high - low).max()),
        "monotonic": bool(np.all(bins > 0)),
    }


def codes_seen(records):
    return sorted({record["ones"] for record in records})


def worst_hold(records):
    holds = [record["hold"] for record in records]
    if not holds or any(hold is None for hold in holds):
        raise MeasureError("a conversion has no output change after capture")
    return float(min(holds))


def worst_margin(records):
    margins = [record["margin"] for record in records]
    if not margins or any(margin is None for margin in margins):
        raise MeasureError("a conversion has no clear release before the next reference edge")
    return float(min(margins))
