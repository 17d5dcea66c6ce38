#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import analysis  # noqa: E402
import dco_fit  # noqa: E402
import dco_runs  # noqa: E402
import deck  # noqa: E402
import describing  # noqa: E402
from controller import model_logic  # noqa: E402
import linear_loop as loop  # noqa: E402

F_TARGET = 3.2e9
FIT_CODES = (0, 128, 256, 384, 511)
END_CODES = (0, 256, 511)             # away from the operating band at 27 C the bend comes from that band
FAR_CODES = (256,)
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
FIT_STEP = 1 / (50 * F_TARGET)          # 50 points a cycle, as the dco bench and the loop decks
FIRST_BANDS = (32, 16, 48)              # a guess, then the far band on the side of the target
LATENCY = 0.5                           # the code moves on clk_ctl, half a cycle after the edge
KP_RESET, KI_RESET = 40 / 64, 40 / 4096
KP_G_TARGET = 0.07


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Clock:
    """CPU seconds of each part of the bench."""

    def __init__(self):
        self.parts = {}
        self.last = cpu_seconds()

    def lap(self, name):
        now = cpu_seconds()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.last
        self.last = now


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER",
             "SIGNOFF_COIL_SCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "coil_scale": float(os.environ["SIGNOFF_COIL_SCALE"]),
    }


def tail_code(setup):
    """The tail code that the sequencer's amplitude search finds at this corner."""
    if "a0" not in dco_runs.dco_ports():
        return 0
    import amplitude
    folder = setup["folder"] / "amplitude"
    folder.mkdir(exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # At the band that the sequencer's band search picks, as the sequencer runs it.
    band, _ = amplitude.sequencer_band(folder, header, netlist)
    result = amplitude.search(folder, header, netlist, setup["vdd"], band=band)
    amplitude.report(result, sys.stdout)
    return int(result.code)


# DCO FIT

SHUNT = "rshunt=1e12"
RETRY_SHUNT = "rshunt=1e10"


def run_codes(folder, name, band, codes, temperature, step, tail):
    """dco_runs.run_codes, with 10 Gohm shunts at -40 C and on a repeat when the time step collapses."""
    if temperature < 0:
        return shunted_run_codes(folder, name, band, codes, temperature, step, tail)
    try:
        return dco_runs.run_codes(folder, name, band, codes, temperature, step, tail)
    except dco_runs.DcoRunError:
        log = Path(folder) / f"{name}.log"
        if not log.is_file() or not re.search(r"timestep too small", log.read_text(errors="replace"), re.I):
            raise
    print(f"DCO run {name}: time step too small, repeated with {RETRY_SHUNT}")
    return shunted_run_codes(folder, f"{name}_shunt", band, codes, temperature, step, tail)


def shunted_run_codes(folder, name, band, codes, temperature, step, tail):
    # At -40 C every method of the operating point failed on the DCO deck with 1 Tohm shunts,
    # with and without KLU and the .ic. With 10 Gohm it converges; 0.1 nA a node moves no
    # frequency that the windows can see. On the resized core at typ and -40 C, band 32 lost its
    # time step after the fine-code step and band 40 crawled for 35 CPU minutes with 1 Tohm,
    # and both ran through in under a minute with 10 Gohm, so every run at -40 C takes 10 Gohm.
    original = dco_runs.deck_text

    def shunted(*args):
        text = original(*args)
        if text.count(SHUNT) != 1:
            raise BenchError(f"the DCO deck no longer sets {SHUNT} on its options line")
        return text.replace(SHUNT, RETRY_SHUNT)

    dco_runs.deck_text = shunted
    try:
        return dco_runs.run_codes(folder, name, band, codes, temperature, step, tail)
    finally:
        dco_runs.deck_text = original


def measure_dco(setup, tail):
    folder = setup["folder"] / "dco"
    folder.mkdir(exist_ok=True)
    samples, runs, cpu = [], [], 0.0

    def run(band, temperature, codes, step=FIT_STEP):
        nonlocal cpu
        band = int(np.clip(round(band), 0, dco_runs.COARSE_UNITS))
        name = (f"c{band}_t{temperature:+.0f}_h{step * 1e12:.3g}_n{len(codes)}"
                .replace("+", "p").replace("-", "m").replace(".", "_"))
        frequencies, seconds = run_codes(folder, name, band, codes, temperature, step, tail)
        cpu += seconds
        runs.append((band, temperature, len(codes), step, seconds))
        if step == FIT_STEP:
            samples.extend((band, code, temperature, f, len(runs)) for code, f in zip(codes, frequencies))
        return frequencies

    def fit_at(temperature):
        rows = np.array([s for s in samples if s[2] == temperature])
        bands = np.unique(rows[:, 0])
        inverse = (rows[:, 3] / 1e9) ** -2
        matrix = np.column_stack([np.ones(len(rows)), rows[:, 0], rows[:, 1]])
        (a, b, c), *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
        if bands.size < 2 or b <= 0:
            raise BenchError(f"the coarse bank does not lower the frequency at {temperature} C")
        return a, b, c

    def target_band(a, b, c):
        return ((F_TARGET / 1e9) ** -2 - a - c * 256) / b

    # TWO BANDS AT 27 C
    first = run(FIRST_BANDS[0], 27.0, END_CODES)
    far = FIRST_BANDS[2] if first[1] > F_TARGET else FIRST_BANDS[1]
    run(far, 27.0, END_CODES)
    a27, b27, c27 = fit_at(27.0)
    middle = int(np.clip(round(target_band(a27, b27, c27)), 0, dco_runs.COARSE_UNITS))

    # THE OPERATING BAND AT 27 C
    # Every fine code runs here, where the loop works, and a fit made without this run predicts it
    # as a check.
    operating = run(middle, 27.0, FIT_CODES)
    check_run = len(runs)

    # THE SAME BAND AT THE ENDS, AND ONE CODE OF A BAND FURTHER OFF
    # The far band only sets how the coarse step moves with temperature, so its mid code is enough.
    ends = {}
    for temperature in (-40.0, 125.0):
        ends[temperature] = run(middle, temperature, END_CODES)
        shift = (ends[temperature][1] / 1e9) ** -2 - (a27 + b27 * middle + c27 * 256)
        band = target_band(a27 + shift, b27, c27)
        if abs(band - middle) < 4:
            band = middle + (8 if band >= middle else -8)
        run(band, temperature, FAR_CODES)

    # TRAPEZOIDAL OFFSET
    # The half-step run starts as the operating band's run at 27 C, so the first windows of the
    # two share the settling from the start.
    half = run(middle, 27.0, FIT_CODES[:1], step=FIT_STEP / 2)
    # The loads' edges hold the solver below the largest step for part of each cycle, so the
    # coefficient comes out under the 1/12 of a run held at that step.
    coefficient = dco_fit.trap_coefficient(operating[0], half[0], FIT_STEP)
    if not 0 < coefficient < 0.2:
        raise BenchError(f"trapezoidal coefficient {coefficient:.4f}: the shorter step did not raise the frequency")

    table = np.array(samples)
    true = dco_fit.trap_corrected(table[:, 3], coefficient, FIT_STEP)
    model = dco_fit.fit(table[:, 0], table[:, 1], table[:, 2], true)
    lsb = dco_fit.fine_lsb(model, middle, 256, 27.0)
    residual = dco_fit.residuals(model, table[:, 0], table[:, 1], table[:, 2], true) / lsb

    # The operating band at 27 C is predicted by a fit made without it, as a check.
    check = table[:, 4] == check_run
    without = dco_fit.fit(table[~check, 0], table[~check, 1], table[~check, 2], true[~check])
    check_residual = dco_fit.residuals(without, table[check, 0], table[check, 1], table[check, 2], true[check]) / lsb
    np.savetxt(folder / "samples.csv", np.column_stack([table[:, :4], true, table[:, 4]]), delimiter=",",
               header="coarse,fine,temperature_c,f_hz_at_step,f_hz_corrected,run", fmt="%.9g")
    return {
        "fit": model,
        "trap": coefficient,
        "middle": middle,
        "residual_rms_lsb": float(np.sqrt(np.mean(residual ** 2))),
        "residual_max_lsb": float(np.max(np.abs(residual))),
        "check_max_lsb": float(np.max(np.abs(check_residual))),
        "runs": runs,
        "cpu": cpu,
    }


# TDC

def measure_tdc(setup):
    """Code edges of the TDC line at this corner, from the TDC bench's mismatch-sample run: a
    short grid and a parallel bisection to 1.25 ps, without the hold and clear timing that the
    model does not use."""
    import tdc_transfer
    folder = setup["folder"] / "tdc"
    folder.mkdir(exist_ok=True)
    result = tdc_transfer.sample(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setup["vdd"])
    edges = np.asarray(result.edges, dtype=float)
    if edges.shape != (10,) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"the TDC run gave {edges.size} code edges, not ten rising ones")
    return {"edges": edges, "step": float((edges[-1] - edges[0]) / 9), "widest": float(np.max(np.diff(edges))),
            "conversions": result.conversions, "resolution": float(result.resolution)}


# DCO NOISE

def measure_isf(setup, tail, band):
    """Phase noise of the DCO at the operating band, by the isf bench's runs with a lighter kick set."""
    import dco_noise
    folder = setup["folder"] / "isf"
    folder.mkdir(exist_ok=True)
    isf_setup = {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                 "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                 "folder": folder, "vdd": setup["vdd"], "coil_scale": setup["coil_scale"], "tail_code": tail}
    result = dco_noise.phase_noise(isf_setup, band)
    return {"pn_white_dbc": result.pn_white_dbc, "pn_total_dbc": result.pn_total_dbc,
            "corner_1f3": result.corner_1f3, "f0": result.f0, "gamma_dc_ratio": result.gamma_dc_ratio,
            "swing": result.swing}


# LINEAR LOOP

def operating_point(fit, temperature):
    band = int(round(dco_fit.coarse_for(fit, F_TARGET, temperature)))
    codes = np.arange(512)
    fine = float(np.interp(F_TARGET, fit.frequency(band, codes, temperature), codes))
    return band, fine, float(dco_fit.fine_lsb(fit, band, fine, temperature))


def calibrated_kp(g):
    """Kp as gain calibration writes it: 0.07 / g in six fraction bits, at most 255/64."""
    return min(max(round(KP_G_TARGET / g * 64), 1), 255) / 64


def linear(fit, tdc, isf, block_rms, temperature):
    band, fine, lsb = operating_point(fit, temperature)
    shift = loop.edge_shift(lsb, F_TARGET, deck.PERIOD)
    g = loop.loop_gain(lsb, F_TARGET, tdc["step"], deck.PERIOD)
    kp = calibrated_kp(g)
    modes = {"reset": loop.Loop(g, KP_RESET, KI_RESET, LATENCY),
             "calibrated": loop.Loop(g, kp, kp / 64, LATENCY),
             "acquisition": loop.Loop(g, 4 * KP_RESET, 8 * KI_RESET, LATENCY)}
    result = {"band": band, "fine": fine, "lsb": lsb, "g": g, "kp": kp}
    for name, mode in modes.items():
        result[f"bandwidth_{name}"] = loop.bandwidth(mode)
        result[f"margin_{name}"] = loop.phase_margin(mode)
    result["budget"] = loop.jitter_budget(modes["calibrated"], tdc["step"], shift, isf["pn_white_dbc"],
                                          isf["corner_1f3"], F_TARGET, block_rms)
    return result


# MODEL RUNS

COLD_CYCLES = 3500                      # 35 us, past the 30 us lock limit
LOCK_HOLD = 300                         # cycles after the lock flag rises, past gain calibration
START_PHASES = 16
JITTER_RECORD = 20480                   # 205 us of edges, two periods of 10 kHz
JITTER_SETTLE = 2000                    # cycles after lock before the record starts
RAMP_START = 40e-6
RAMP_TIME = 1e-3
RAMP_SETTLE = 5e-6                      # after the ramp, before the end of the run
TRACK_LOWER, TRACK_UPPER = 128, 384     # fine codes at which drift tracking steps the coarse bank
LANDING_INSIDE = 40


def cold_run(setup, logic, fit, tdc, name, temperature, phase, stop, noise=None, hold_cycles=0):
    temperatures = temperature if isinstance(temperature, tuple) else ((0.0, temperature),)
    run = deck.Run(name=name, stop=stop, tdc_edges=list(tdc["edges"]), fit=fit, logic=logic,
                   temperature=temperatures, start_phase=phase, noise=noise or deck.Noise(),
                   hold_cycles=hold_cycles)
    wave, cpu, points = deck.run_deck(setup["folder"] / "runs", run, setup["vdd"])
    cycles = deck.cycles(wave, run)
    cycles["lock"] = cycles["lock"] / setup["vdd"]
    return cycles, cpu, points


def lock_sweep(setup, logic, fit, tdc):
    """Cold starts at 16 start phases of the DCO at the release, in the bands of -40, 27 and 125 C."""
    results = []
    for temperature in FIT_TEMPERATURES:
        for k in range(START_PHASES):
            phase = k / START_PHASES
            name = f"cold_t{temperature:+.0f}_p{k}".replace("+", "p").replace("-", "m")
            cycles, cpu, points = cold_run(setup, logic, fit, tdc, name, temperature, phase, COLD_CYCLES * deck.PERIOD,
                                           hold_cycles=LOCK_HOLD)
            locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
            results.append({"temperature": temperature, "phase": phase, "lock": locked_at, "cpu": cpu,
                            "coarse": cycles["coarse"][-1], "fine": cycles["fine"][-1]})
    return results


def worst_lock(results):
    """The run that locks last; a run that never locks is worse than any that does."""
    if not results:
        raise BenchError("no cold start to choose from")
    return max(results, key=lambda result: result["lock"] if np.isfinite(result["lock"]) else np.inf)


def lock_code(fit, band, temperature):
    """Fine code, continued past both ends of the bank, at which the band gives the target."""
    codes = np.arange(-512, 1024)
    frequency = fit.frequency(band, codes, temperature)
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"band {band} does not rise with the fine code at {temperature} C")
    if not frequency[0] < F_TARGET < frequency[-1]:
        raise BenchError(f"band {band} misses the target by more than a fine bank at {temperature} C")
    return float(np.interp(F_TARGET, frequency, codes))


def ramp_landing(fit, start, end):
    """The band whose lock point at the start temperature lies nearest LANDING_INSIDE codes inside
    the tracking threshold that the drift to the end temperature moves toward, and the DCO offset
    that puts it exactly there."""
    band, _, _ = operating_point(fit, start)
    rising = lock_code(fit, band, end) > lock_code(fit, band, start)
    landing = TRACK_UPPER - LANDING_INSIDE if rising else TRACK_LOWER + LANDING_INSIDE
    bands = [b for b in range(band - 4, band + 5) if 0 <= b <= dco_runs.COARSE_UNITS]
    chosen = min(bands, key=lambda b: abs(lock_code(fit, b, start) - landing))
    offset = F_TARGET - float(fit.frequency(chosen, landing, start))
    step = abs(float(fit.frequency(chosen + 1, landing, start) - fit.frequency(chosen, landing, start)))
    if abs(offset) > 0.6 * step:
        raise BenchError(f"the ramp landing needs {offset / 1e6:.2f} MHz, more than half a coarse step")
    return {"band": chosen, "landing": landing, "offset": offset, "rising": rising}


def ramp_run(setup, tail, fit, tdc, start, end):
    """A 1 ms ramp from start to end temperature after the band search has landed LANDING_INSIDE
    codes inside the threshold that the drift moves toward."""
    landing = ramp_landing(fit, start, end)
    stop = RAMP_START + RAMP_TIME + RAMP_SETTLE
    temperatures = ((0.0, start), (RAMP_START, start), (RAMP_START + RAMP_TIME, end), (stop, end))
    # The band search's landing is preset: a search that lands exactly there needs a DCO
    # a fraction of a coarse step off the fit, which the frequency offset gives.
    logic = model_logic(tail, {"BandBypass": 1, "Coarse": landing["band"],
                               "Integrator": int(round(landing["landing"] * 4096))})
    name = "ramp_up" if end > start else "ramp_down"
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, name, temperatures, 0.0, stop,
                                   deck.Noise(fm_offset=landing["offset"]))
    window = (cycles["edge"] >= RAMP_START) & (cycles["edge"] <= RAMP_START + RAMP_TIME)
    locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
    if not locked_at < RAMP_START:
        raise BenchError(f"the {name} run did not lock before the ramp (lock at {locked_at * 1e6:.1f} us)")
    moves = np.nonzero(np.diff(cycles["coarse"][window]))[0]
    times = cycles["edge"][window]
    print(f"{name}: band {landing['band']}, landing {landing['landing']}, DCO offset {landing['offset'] / 1e6:+.3f} MHz, "
          f"fine at the ramp start {cycles['fine'][window][0]:.0f}, coarse steps (us, code): "
          + (", ".join(f"{times[k + 1] * 1e6:.1f} {cycles['coarse'][window][k + 1]:.0f}" for k in moves) or "none"))
    return {
        "slips": analysis.slips(cycles["error"][window]),
        "lock_held": analysis.lock_held(cycles["lock"], RAMP_START, RAMP_START + RAMP_TIME, cycles["edge"]),
        "peak": analysis.peak_error(cycles["error"][window]),
        "coarse_moves": int(moves.size),
        "landing": landing,
        "cpu": cpu, "points": points,
    }


def worse_ramp(ramps):
    """The ramp rows over both ramps: most slips, lock held only if held in both, the larger peak
    and the fewer coarse steps."""
    if not ramps:
        raise BenchError("no ramp to choose from")
    return {"slips": max(r["slips"] for r in ramps), "lock_held": min(r["lock_held"] for r in ramps),
            "peak": max(r["peak"] for r in ramps), "coarse_moves": min(r["coarse_moves"] for r in ramps)}


def noise_for(isf, block_rms):
    return deck.Noise(fm_white=2 * 10 ** (isf["pn_white_dbc"] / 10) * 1e12, fm_corner=isf["corner_1f3"],
                      edge_rms=float(np.sqrt(sum(value ** 2 for value in block_rms.values()))),
                      seed=int(os.environ.get("SIGNOFF_SEED") or 1))


def jitter_run(setup, logic, fit, tdc, noise):
    stop = (COLD_CYCLES + JITTER_SETTLE + JITTER_RECORD + 2) * deck.PERIOD
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, "jitter", setup["temperature"], 0.0, stop, noise)
    locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
    start = COLD_CYCLES + JITTER_SETTLE
    if not locked_at < cycles["edge"][start]:
        raise BenchError("the jitter run did not hold lock through its record")
    record = slice(start, start + JITTER_RECORD)
    return {"jitter": analysis.band_jitter(cycles["excess"][record]), "error": cycles["error"][record],
            "kp": float(cycles["kp"][start]), "ki": float(cycles["ki"][start]),
            "band": float(cycles["coarse"][start]), "fine": float(np.mean(cycles["fine"][record])),
            "cpu": cpu, "points": points}


# LOCKED GAIN

WORD_LEVELS = (-21, -7, -5, -3, -1, 1, 3, 5, 7, 9, 21)   # half-steps, saturated codes as the filter weighs them
PROBE_AMPLITUDE = 0.25e-12              # against about 0.9 ps of detector error
PROBE_SETTLE = 2000                     # cycles of each probe before its record
PROBE_RECORD = 80000                    # 0.8 ms
PROBE_GRID = 50e3                       # settle and record then hold whole periods of every probe
PROBE_RATIOS = (0.8, 1.25)              # of the -3 dB point of the describing function
PROBE_NOISE_TONES = 64                  # the noise of the jitter run in wider bins, at a third of the cost


MODE_RECORD = 8192                      # cycles of detector error for the reset and acquisition gains
MODE_SETTINGS = {"reset": {"GainBypass": 1}, "acquisition": {"GainBypass": 1, "AcqMode": 2}}
MODE_SCALE = {"calibrated": (1, 1), "reset": (1, 1), "acquisition": (4, 8)}   # of the Kp and Ki registers


def mode_run(setup, tail, fit, tdc, noise, mode):
    """The noise run held at the reset or the acquisition gains, for the detector error they leave."""
    stop = (COLD_CYCLES + JITTER_SETTLE + MODE_RECORD + 2) * deck.PERIOD
    logic = model_logic(tail, MODE_SETTINGS[mode])
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, f"noise_{mode}", setup["temperature"], 0.0, stop, noise)
    start = COLD_CYCLES + JITTER_SETTLE
    if not analysis.lock_time(cycles["edge"], cycles["lock"]) < cycles["edge"][start]:
        raise BenchError(f"the noise run at the {mode} gains did not hold lock through its record")
    record = slice(start, start + MODE_RECORD)
    return {"error": cycles["error"][record], "kp": float(cycles["kp"][start]), "ki": float(cycles["ki"][start]),
            "band": float(cycles["coarse"][start]), "fine": float(np.mean(cycles["fine"][record])), "cpu": cpu}


def locked_gain(records, fit, tdc, temperature):
    """For each of the calibrated, reset and acquisition gains, the loop gain g from the
    quantiser's describing function for the detector error of the noise run at those gains, with
    the Kp and Ki read back from the logic."""
    result = {"modes": {}}
    for mode, record in records.items():
        detector = describing.detector_gain(record["error"], tdc["edges"], WORD_LEVELS)
        lsb = dco_fit.fine_lsb(fit, record["band"], record["fine"], temperature)
        shift = loop.edge_shift(lsb, F_TARGET, deck.PERIOD)
        kp_scale, ki_scale = MODE_SCALE[mode]
        kp, ki = kp_scale * record["kp"] / 64, ki_scale * record["ki"] / 4096
        if not (0 < kp and 0 < ki):
            raise BenchError(f"the logic reads back Kp {record['kp']:.0f} and Ki {record['ki']:.0f} at the {mode} gains")
        mode_loop = loop.Loop(shift * detector["gain"], kp, ki, LATENCY)
        result["modes"][mode] = mode_loop
        result[f"detector_{mode}"] = detector
        result[f"g_{mode}"] = mode_loop.g
        result[f"kp_{mode}"] = kp
        result[f"bandwidth_{mode}"] = loop.bandwidth(mode_loop)
        result[f"margin_{mode}"] = loop.phase_margin(mode_loop)
        if mode == "calibrated":
            result.update({"detector": detector, "g": mode_loop.g, "kp": kp,
                           "g_linear": loop.loop_gain(lsb, F_TARGET, tdc["step"], deck.PERIOD),
                           "g_equivalent": shift * detector["equivalent"],
                           "words_one": float(np.mean(np.abs(detector["words"]) == 1))})
    return result


def probe_frequencies(bandwidth):
    return [max(1, round(ratio * bandwidth / PROBE_GRID)) * PROBE_GRID for ratio in PROBE_RATIOS]


def probe_run(setup, logic, fit, tdc, noise, gain):
    """The closed-loop transfer at two tones near the -3 dB point, one after the other, each a
    sine of PROBE_AMPLITUDE on every divided edge, from the excess time of the DCO."""
    frequencies = probe_frequencies(gain["bandwidth_calibrated"])
    first = (COLD_CYCLES + JITTER_SETTLE) * deck.PERIOD
    length = (PROBE_SETTLE + PROBE_RECORD) * deck.PERIOD
    windows = [(first + k * length, first + (k + 1) * length) for k in range(len(frequencies))]
    noise = replace(noise, tones=PROBE_NOISE_TONES, probes=tuple((start, stop, f, PROBE_AMPLITUDE)
                                                                 for (start, stop), f in zip(windows, frequencies)))
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, "probes", setup["temperature"], 0.0,
                                   windows[-1][1] + 2 * deck.PERIOD, noise)
    if not analysis.lock_time(cycles["edge"], cycles["lock"]) < first:
        raise BenchError("the probe run did not hold lock through its probes")
    calibrated = gain["modes"]["calibrated"]
    points_out = []
    for (start, stop), f in zip(windows, frequencies):
        record_start = start + PROBE_SETTLE * deck.PERIOD
        inside = (cycles["edge"] > record_start - deck.PERIOD / 2) & (cycles["edge"] < stop - deck.PERIOD / 2)
        if np.count_nonzero(inside) != PROBE_RECORD:
            raise BenchError(f"the probe at {f / 1e6:.2f} MHz has {np.count_nonzero(inside)} edges in its record")
        # The logic reads the word at capture, half a cycle after the edge, and so the tone.
        captures = cycles["edge"][inside] + deck.PERIOD / 2
        tone = PROBE_AMPLITUDE * np.sin(2 * np.pi * f * (captures - start))
        measured = describing.tone_transfer(cycles["excess"][inside], tone, f, deck.F_REF)
        points_out.append({"frequency": f, "measured": measured, "model": complex(calibrated.closed(f)),
                           "error_rms": float(np.std(cycles["error"][inside]))})

    return {"points": points_out, "cpu": cpu, "time_points": points}


# OTHER BLOCKS

def refbuf_bench(folder):
    """The refbuf bench's own .noise estimate of its edge jitter, s rms."""
    from kit_cells import write_kit_cells
    cells = write_kit_cells(folder, ["sg13g2_dfrbp_1", "sg13g2_inv_1"], Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    body = (ROOT / "benches" / "refbuf.sp").read_text().split("\n", 1)[1]
    text = "\n".join(["refbuf noise for the loop budget", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", f".include {cells}", body])
    (folder / "refbuf.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "refbuf.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "refbuf.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^jitter_fs = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise BenchError("the refbuf noise run failed or printed no jitter_fs")
    return float(found.group(1)) * 1e-15


def measure_blocks(setup, swing):
    """Edge jitter of the refbuf, PFD, TDC line and divider chain (s rms), from .noise at their
    switching points, and the jitter of each stage."""
    import block_noise
    folder = setup["folder"] / "blocks"
    folder.mkdir(exist_ok=True)
    dco_runs.spice_init(folder)
    refbuf = refbuf_bench(folder)
    paths = block_noise.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setup["vdd"],
                                swing)
    rms = {"refbuf": refbuf, "pfd": paths["pfd"], "tdc": paths["tdc"], "divider": paths["divider"]}
    return {"rms": rms, "refbuf_stages": paths["refbuf"], "stages": paths["stages"]}


# QUICK COLD START

QUICK_TAIL = 8                          # the tail code from reset
QUICK_STEP = 7e-12                      # the architecture's TDC step at typical


def quick(setup, clock):
    """Two bands at the corner's temperature and one cold start, with the tail code from reset and
    the design TDC line in place of their own runs: the figures of `make`, in a few minutes."""
    tail = QUICK_TAIL
    folder = setup["folder"] / "dco"
    folder.mkdir(exist_ok=True)
    temperature = setup["temperature"]
    rows = []
    for band in FIRST_BANDS[:2]:
        frequencies, seconds = run_codes(folder, f"c{band}", band, FIT_CODES, temperature, FIT_STEP, tail)
        rows += [(band, code, f) for code, f in zip(FIT_CODES, frequencies)]
    rows = np.array(rows)
    matrix = np.column_stack([np.ones(len(rows)), rows[:, 0], rows[:, 1], rows[:, 1] ** 2, rows[:, 0] * rows[:, 1]])
    a0, b0, c0, d0, e0 = np.linalg.lstsq(matrix, (rows[:, 2] / 1e9) ** -2, rcond=None)[0]
    fit = deck.DcoFit(a0=a0, b0=b0, c0=c0, d0=d0, e0=e0)
    clock.lap("dco_fit")
    edges = QUICK_STEP * (np.arange(10) - 4)
    tdc = {"edges": edges, "step": QUICK_STEP}
    print(f"quick run: tail code {tail} and TDC code edges at the design step of {QUICK_STEP * 1e12:.0f} ps, "
          "DCO fit at one temperature without the trapezoidal correction")
    cycles, cpu, points = cold_run(setup, model_logic(tail), fit, tdc, "cold", temperature, 0.0,
                                   COLD_CYCLES * deck.PERIOD, hold_cycles=LOCK_HOLD)
    clock.lap("cold_start")
    locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
    band, fine, lsb = operating_point(fit, temperature)
    g = loop.loop_gain(lsb, F_TARGET, tdc["step"], deck.PERIOD)
    reset = loop.Loop(g, KP_RESET, KI_RESET, LATENCY)
    moves = np.nonzero(np.diff(cycles["coarse"]))[0]
    print("coarse steps (us, code): " + ", ".join(
        f"{cycles['edge'][k + 1] * 1e6:.2f} {cycles['coarse'][k + 1]:.0f}" for k in moves))
    # Named apart from the row figures, which these quick inputs do not stand for
    figures = {
        "quick_lock_time_us": locked_at * 1e6 if np.isfinite(locked_at) else COLD_CYCLES * deck.PERIOD * 1e6,
        "quick_locked": int(np.isfinite(locked_at)),
        "final_coarse": cycles["coarse"][-1],
        "final_fine": cycles["fine"][-1],
        "final_error_ps": cycles["error"][-1] * 1e12,
        "tail_code": tail,
        "tdc_step_ps": tdc["step"] * 1e12,
        "fine_lsb_khz": lsb / 1e3,
        "loop_gain": g,
        "quick_bandwidth_reset_mhz": loop.bandwidth(reset) / 1e6,
        "quick_phase_margin_reset_deg": loop.phase_margin(reset),
        "cold_start_points": points,
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in clock.parts.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# FIGURES

def main():
    setup = environment()
    clock = Clock()
    if os.environ.get("MODEL_QUICK"):
        quick(setup, clock)
        return

    # BLOCK RUNS
    tail = tail_code(setup)
    clock.lap("amplitude")
    dco = measure_dco(setup, tail)
    clock.lap("dco_fit")
    tdc = measure_tdc(setup)
    clock.lap("tdc")
    band = int(round(dco_fit.coarse_for(dco["fit"], F_TARGET, setup["temperature"])))
    isf = measure_isf(setup, tail, band)
    clock.lap("isf")
    blocks = measure_blocks(setup, isf["swing"])
    clock.lap("blocks")

    # LINEAR LOOP
    line = linear(dco["fit"], tdc, isf, blocks["rms"], setup["temperature"])
    clock.lap("linear")

    # MODEL RUNS
    logic = model_logic(tail)
    sweep = lock_sweep(setup, logic, dco["fit"], tdc)
    clock.lap("lock_sweep")
    times = np.array([result["lock"] for result in sweep])
    failures = int(np.count_nonzero(~np.isfinite(times)))
    worst = worst_lock(sweep)
    ramps = [ramp_run(setup, tail, dco["fit"], tdc, -40.0, 125.0), ramp_run(setup, tail, dco["fit"], tdc, 125.0, -40.0)]
    ramp = worse_ramp(ramps)
    clock.lap("ramp")
    noise = noise_for(isf, blocks["rms"])
    jitter = jitter_run(setup, logic, dco["fit"], tdc, noise)
    clock.lap("jitter")

    # LOCKED GAIN AND ITS PROBES
    records = {"calibrated": jitter}
    records.update({mode: mode_run(setup, tail, dco["fit"], tdc, noise, mode) for mode in MODE_SETTINGS})
    gain = locked_gain(records, dco["fit"], tdc, setup["temperature"])
    probes = probe_run(setup, logic, dco["fit"], tdc, noise, gain)
    clock.lap("probes")

    # REPORT
    fit = dco["fit"]
    print(f"tail code {tail}; DCO fit (1/GHz^2): " + ", ".join(f"{k} {getattr(fit, k):.6e}" for k in dco_fit.TERMS))
    print(f"DCO runs (band, C, step, CPU s): {dco['runs']}")
    print(f"TDC code edges (ps): {' '.join(f'{e * 1e12:.2f}' for e in tdc['edges'])}")
    print(f"lock sweep (C, phase, us): " + "; ".join(
        f"{r['temperature']:.0f} {r['phase']:.3f} {r['lock'] * 1e6:.2f}" for r in sweep))
    print(f"budget (ps rms): " + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in line["budget"].items()))
    print("stage jitter (fs): " + "; ".join(f"{k} {v * 1e15:.1f}" for k, v in blocks["stages"].items()))
    for k, point in enumerate(probes["points"], 1):
        print(f"probe {k}: {point['frequency'] / 1e6:.3f} MHz, measured {20 * np.log10(abs(point['measured'])):+.2f} dB "
              f"{np.degrees(np.angle(point['measured'])):+.1f} deg, describing function "
              f"{20 * np.log10(abs(point['model'])):+.2f} dB {np.degrees(np.angle(point['model'])):+.1f} deg, "
              f"detector error {point['error_rms'] * 1e12:.3f} ps rms")
    lock_us = worst["lock"] * 1e6 if failures == 0 else COLD_CYCLES * deck.PERIOD * 1e6
    detector = gain["detector"]
    figures = {
        "jitter_ps": max(line["budget"]["total"], jitter["jitter"]) * 1e12,
        "jitter_linear_ps": line["budget"]["total"] * 1e12,
        "jitter_time_domain_ps": jitter["jitter"] * 1e12,
        "bandwidth_mhz": gain["bandwidth_calibrated"] / 1e6,
        "bandwidth_reset_mhz": gain["bandwidth_reset"] / 1e6,
        "bandwidth_acquisition_mhz": gain["bandwidth_acquisition"] / 1e6,
        "phase_margin_deg": min(gain["margin_calibrated"], gain["margin_reset"], gain["margin_acquisition"]),
        "phase_margin_calibrated_deg": gain["margin_calibrated"],
        "phase_margin_reset_deg": gain["margin_reset"],
        "phase_margin_acquisition_deg": gain["margin_acquisition"],
        "phase_margin_acquisition_linear_deg": line["margin_acquisition"],
        "detector_error_reset_ps": gain["detector_reset"]["sigma"] * 1e12,
        "detector_error_acquisition_ps": gain["detector_acquisition"]["sigma"] * 1e12,
        "loop_gain_reset": gain["g_reset"],
        "loop_gain_acquisition": gain["g_acquisition"],
        "bandwidth_linear_mhz": line["bandwidth_calibrated"] / 1e6,
        "detector_error_ps": detector["sigma"] * 1e12,
        "detector_mean_ps": detector["mean"] * 1e12,
        "detector_words_one": gain["words_one"],
        "loop_gain": gain["g"],
        "loop_gain_equivalent": gain["g_equivalent"],
        "loop_gain_linear": gain["g_linear"],
        "kp_calibrated": gain["kp"],
        "lock_time_us": lock_us,
        "lock_failures": failures,
        "ramp_slips": ramp["slips"],
        "ramp_lock_held": ramp["lock_held"],
        "ramp_peak_error_ps": ramp["peak"] * 1e12,
        "ramp_coarse_steps": ramp["coarse_moves"],
        "tdc_step_ps": tdc["step"] * 1e12,
        "fine_lsb_khz": line["lsb"] / 1e3,
        "fit_residual_rms_lsb": dco["residual_rms_lsb"],
        "fit_residual_max_lsb": dco["residual_max_lsb"],
        "fit_check_max_lsb": dco["check_max_lsb"],
        "trap_coefficient": dco["trap"],
        "pn_1mhz_total_dbc": isf["pn_total_dbc"],
        "isf_band": band,
        "refbuf_jitter_fs": blocks["rms"]["refbuf"] * 1e15,
        "refbuf_stage_jitter_fs": blocks["refbuf_stages"] * 1e15,
        "pfd_jitter_fs": blocks["rms"]["pfd"] * 1e15,
        "tdc_line_jitter_fs": blocks["rms"]["tdc"] * 1e15,
        "divider_jitter_fs": blocks["rms"]["divider"] * 1e15,
        "tdc_conversions": tdc["conversions"],
    }
    for k, point in enumerate(probes["points"], 1):
        figures[f"probe{k}_mhz"] = point["frequency"] / 1e6
        figures[f"probe{k}_measured_db"] = 20 * np.log10(abs(point["measured"]))
        figures[f"probe{k}_measured_deg"] = np.degrees(np.angle(point["measured"]))
        figures[f"probe{k}_model_db"] = 20 * np.log10(abs(point["model"]))
        figures[f"probe{k}_model_deg"] = np.degrees(np.angle(point["model"]))
        figures[f"probe{k}_detector_error_ps"] = point["error_rms"] * 1e12
    for name, result in zip(("ramp_up", "ramp_down"), ramps):
        figures[f"{name}_coarse_steps"] = result["coarse_moves"]
        figures[f"{name}_peak_error_ps"] = result["peak"] * 1e12
        figures[f"{name}_slips"] = result["slips"]
        figures[f"{name}_lock_held"] = result["lock_held"]
        figures[f"{name}_offset_mhz"] = result["landing"]["offset"] / 1e6
    figures.update({f"budget_{name}_ps": value * 1e12 for name, value in line["budget"].items()})
    figures.update({f"cpu_{name}_s": seconds for name, seconds in clock.parts.items()})
    figures["cpu_total_s"] = sum(clock.parts.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, ImportError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
