import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402

PERIOD = deck.PERIOD
F_NOMINAL = deck.N_DIV * deck.F_REF
ALIGN_CYCLES = 3


class AgreementError(ValueError):
    pass


@dataclass
class ModelStep:
    errors: np.ndarray              # s, divided edge less reference edge, one a reference cycle
    fine: np.ndarray = field(repr=False, default=None)
    lock: np.ndarray = field(repr=False, default=None)
    ref_delay: float = 0.0
    cpu: float = 0.0


def local_fit(f_dco, fine_code, fine_lsb):
    """A DCO whose 1/f^2 is linear in the fine code through f_dco at fine_code with the slope of
    fine_lsb there, the coarse code having no effect."""
    if not (f_dco > 0 and fine_lsb > 0 and 0 <= fine_code <= 511):
        raise AgreementError(f"no DCO from {f_dco} Hz at fine {fine_code} with {fine_lsb} Hz a code")
    f = f_dco / 1e9
    slope = -2 * (fine_lsb / 1e9) / f ** 3
    return deck.DcoFit(a0=f ** -2 - slope * fine_code, c0=slope)


def divided_edges(wave, run):
    """Times where the divided phase of the model passes a whole cycle after the release."""
    time = wave["time"]
    cycles = ((time * 1e9 + wave["x"] - wave["release"]) * 1e-9 * F_NOMINAL / deck.N_DIV + run.start)
    released = time > run.reset_release
    whole = np.floor(cycles)
    index = np.nonzero(released[1:] & (whole[1:] > whole[:-1]))[0]
    target = whole[index + 1]
    fraction = (target - cycles[index]) / (cycles[index + 1] - cycles[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(wave, run, count):
    """Divided edge less reference edge for the first count reference edges after the release."""
    edges = divided_edges(wave, run)
    references = PERIOD * np.arange(1, count + 1) + run.ref_delay
    errors = []
    for edge in references:
        if edges.size == 0:
            break
        nearest = edges[np.argmin(np.abs(edges - edge))]
        if abs(nearest - edge) >= PERIOD / 2:
            break
        errors.append(nearest - edge)
    if len(errors) < count:
        raise AgreementError(f"the model gave {len(errors)} paired edges where {count} were asked for")
    return np.array(errors)


def model_step(folder, logic, f_dco, fine_code, fine_lsb, tdc_edges, first_error, cycles, vdd):
    """The model's phase error, cycle by cycle, from the start of the transistor step run.

    logic is the deck.Logic built with the register presets of the transistor run. The DCO runs at
    f_dco at fine_code, as measured in the transistor loop, and moves fine_lsb a code. The
    reference is moved so that the first divided edge comes first_error after it, as the transistor
    run's own reference was.
    """
    tdc_edges = list(np.asarray(tdc_edges, dtype=float))
    fit = local_fit(f_dco, fine_code, fine_lsb)

    # ALIGNMENT
    # The first edge comes before any code change, so a short run gives its time.
    run = deck.Run(name="agreement_align", stop=(ALIGN_CYCLES + 0.5) * PERIOD, tdc_edges=tdc_edges, fit=fit,
                   logic=logic)
    wave, cpu_align, _ = deck.run_deck(folder, run, vdd)
    first = phase_errors(wave, run, 1)[0]
    delay = first - first_error

    # STEP
    run = deck.Run(name="agreement", stop=(cycles + 1.5) * PERIOD, tdc_edges=tdc_edges, fit=fit, logic=logic,
                   ref_delay=delay)
    wave, cpu, _ = deck.run_deck(folder, run, vdd)
    errors = phase_errors(wave, run, cycles)
    samples = PERIOD * np.arange(1, cycles + 1) + delay + 0.7 * PERIOD
    fine = np.round(np.interp(samples, wave["time"], wave["fine"]) * 100, 3)
    lock = (np.interp(samples, wave["time"], wave["lock"]) > vdd / 2).astype(int)
    return ModelStep(errors=errors, fine=fine, lock=lock, ref_delay=delay, cpu=cpu + cpu_align)


def error_pct(transistor, model, step):
    """rms difference of two phase-error sequences over their common cycles, in % of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or min(transistor.size, model.size) < 2:
        raise AgreementError("both runs need at least two cycles of phase error")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise AgreementError("a phase error is NaN or infinite")
    if not step or not np.isfinite(step):
        raise AgreementError(f"the step must be a finite non-zero phase error, got {step!r}")
    count = min(transistor.size, model.size)
    return float(100 * np.sqrt(np.mean((transistor[:count] - model[:count]) ** 2)) / abs(step))
