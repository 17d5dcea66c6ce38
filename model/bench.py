#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import analysis  # noqa: E402
import dco_fit  # noqa: E402
import dco_runs  # noqa: E402
import deck  # noqa: E402
import linear_loop as loop  # noqa: E402

F_TARGET = 3.2e9
FIT_CODES = (0, 128, 256, 384, 511)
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
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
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
    }


def tail_code(setup):
    """The tail code that the sequencer's amplitude search finds at this corner."""
    if "a0" not in dco_runs.dco_ports():
        return 0
    import amplitude
    folder = setup["folder"] / "amplitude"
    folder.mkdir(exist_ok=True)
    result = amplitude.search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setup["vdd"])
    return int(result.code)


# DCO FIT

def measure_dco(setup, tail):
    folder = setup["folder"] / "dco"
    folder.mkdir(exist_ok=True)
    samples, runs, cpu = [], [], 0.0

    def run(band, temperature, codes=FIT_CODES, step=FIT_STEP, keep=True):
        nonlocal cpu
        band = int(np.clip(round(band), 0, dco_runs.COARSE_UNITS))
        name = f"c{band}_t{temperature:+.0f}_h{step * 1e12:.3g}".replace("+", "p").replace("-", "m").replace(".", "_")
        frequencies, seconds = dco_runs.run_codes(folder, name, band, codes, temperature, step, tail)
        cpu += seconds
        runs.append((band, temperature, step, seconds))
        if keep:
            samples.extend((band, code, temperature, f) for code, f in zip(codes, frequencies))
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
    first = run(FIRST_BANDS[0], 27.0)
    far = FIRST_BANDS[2] if first[2] > F_TARGET else FIRST_BANDS[1]
    run(far, 27.0)
    middle = target_band(*fit_at(27.0))

    # THE SAME BAND AT THE ENDS, THEN THE BAND OF THE TARGET THERE
    for temperature in (-40.0, 125.0):
        f_middle = run(middle, temperature)
        a27, b27, c27 = fit_at(27.0)
        shift = (f_middle[2] / 1e9) ** -2 - (a27 + b27 * round(middle) + c27 * 256)
        band = target_band(a27 + shift, b27, c27)
        if abs(band - round(middle)) < 4:
            band = middle + (8 if band >= middle else -8)
        run(band, temperature)

    # TRAPEZOIDAL OFFSET AND A CHECK BAND
    # Both runs start alike, so their first windows share the settling from the start.
    check = run(middle, 27.0, keep=False)
    half = run(middle, 27.0, codes=FIT_CODES[:1], step=FIT_STEP / 2, keep=False)
    # The loads' edges hold the solver below the largest step for part of each cycle, so the
    # coefficient comes out under the 1/12 of a run held at that step.
    coefficient = dco_fit.trap_coefficient(check[0], half[0], FIT_STEP)
    if not 0 < coefficient < 0.2:
        raise BenchError(f"trapezoidal coefficient {coefficient:.4f}: the shorter step did not raise the frequency")

    table = np.array(samples)
    true = dco_fit.trap_corrected(table[:, 3], coefficient, FIT_STEP)
    model = dco_fit.fit(table[:, 0], table[:, 1], table[:, 2], true)
    lsb = dco_fit.fine_lsb(model, middle, 256, 27.0)
    residual = dco_fit.residuals(model, table[:, 0], table[:, 1], table[:, 2], true) / lsb
    check_true = dco_fit.trap_corrected(check, coefficient, FIT_STEP)
    check_residual = dco_fit.residuals(model, np.full(5, round(middle)), FIT_CODES, np.full(5, 27.0), check_true) / lsb
    np.savetxt(folder / "samples.csv", np.column_stack([table[:, :3], table[:, 3], true]), delimiter=",",
               header="coarse,fine,temperature_c,f_hz_at_step,f_hz_corrected", fmt="%.9g")
    return {
        "fit": model,
        "trap": coefficient,
        "residual_rms_lsb": float(np.sqrt(np.mean(residual ** 2))),
        "residual_max_lsb": float(np.max(np.abs(residual))),
        "check_max_lsb": float(np.max(np.abs(check_residual))),
        "runs": runs,
        "cpu": cpu,
    }


# TDC

def measure_tdc(setup):
    import tdc_transfer
    folder = setup["folder"] / "tdc"
    folder.mkdir(exist_ok=True)
    result = tdc_transfer.transfer(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], setup["vdd"])
    edges = np.asarray(result.edges, dtype=float)
    if edges.shape != (10,) or np.any(np.diff(edges) <= 0):
        raise BenchError(f"the TDC transfer gave {edges.size} code edges, not ten rising ones")
    return {"edges": edges, "step": float((edges[-1] - edges[0]) / 9), "widest": float(np.max(np.diff(edges)))}


# DCO NOISE

def measure_isf(setup):
    """Runs the isf bench in a folder of its own and reads its figures."""
    folder = setup["folder"] / "isf"
    folder.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "isf_bench.py")], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    (folder / "isf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the isf bench failed: {result.stderr.strip()[-300:]}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    names = ("pn_1mhz_white_dbc", "corner_1f3_khz", "f0_ghz")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the isf bench printed no {missing}")
    white, corner = float(values["pn_1mhz_white_dbc"]), float(values["corner_1f3_khz"]) * 1e3
    return {"pn_white_dbc": white, "pn_total_dbc": white + 10 * np.log10(1 + corner / 1e6),
            "corner_1f3": corner, "f0": float(values["f0_ghz"]) * 1e9}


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
START_PHASES = 16
JITTER_RECORD = 20480                   # 205 us of edges, two periods of 10 kHz
JITTER_SETTLE = 2000                    # cycles after lock before the record starts
RAMP_START = 40e-6
RAMP_TIME = 1e-3
RAMP_SETTLE = 5e-6                      # after the ramp, before the end of the run


def cold_run(setup, logic, fit, tdc, name, temperature, phase, stop, noise=None):
    temperatures = temperature if isinstance(temperature, tuple) else ((0.0, temperature),)
    run = deck.Run(name=name, stop=stop, tdc_edges=list(tdc["edges"]), fit=fit, logic=logic,
                   temperature=temperatures, start_phase=phase, noise=noise or deck.Noise())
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
            cycles, cpu, points = cold_run(setup, logic, fit, tdc, name, temperature, phase, COLD_CYCLES * deck.PERIOD)
            locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
            results.append({"temperature": temperature, "phase": phase, "lock": locked_at, "cpu": cpu,
                            "coarse": cycles["coarse"][-1], "fine": cycles["fine"][-1]})
    return results


def worst_lock(results):
    """The run that locks last; a run that never locks is worse than any that does."""
    if not results:
        raise BenchError("no cold start to choose from")
    return max(results, key=lambda result: result["lock"] if np.isfinite(result["lock"]) else np.inf)


def ramp_run(setup, logic, fit, tdc, phase):
    stop = RAMP_START + RAMP_TIME + RAMP_SETTLE
    temperatures = ((0.0, -40.0), (RAMP_START, -40.0), (RAMP_START + RAMP_TIME, 125.0), (stop, 125.0))
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, "ramp", temperatures, phase, stop)
    window = (cycles["edge"] >= RAMP_START) & (cycles["edge"] <= RAMP_START + RAMP_TIME)
    locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
    if not locked_at < RAMP_START:
        raise BenchError(f"the ramp run did not lock before the ramp (lock at {locked_at * 1e6:.1f} us)")
    return {
        "slips": analysis.slips(cycles["error"][window]),
        "lock_held": analysis.lock_held(cycles["lock"], RAMP_START, RAMP_START + RAMP_TIME, cycles["edge"]),
        "peak": analysis.peak_error(cycles["error"][window]),
        "coarse_moves": int(np.count_nonzero(np.diff(cycles["coarse"][window]))),
        "cpu": cpu, "points": points,
    }


def jitter_run(setup, logic, fit, tdc, isf, block_rms):
    noise = deck.Noise(fm_white=2 * 10 ** (isf["pn_white_dbc"] / 10) * 1e12, fm_corner=isf["corner_1f3"],
                       edge_rms=float(np.sqrt(sum(value ** 2 for value in block_rms.values()))),
                       seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    stop = (COLD_CYCLES + JITTER_SETTLE + JITTER_RECORD + 2) * deck.PERIOD
    cycles, cpu, points = cold_run(setup, logic, fit, tdc, "jitter", setup["temperature"], 0.0, stop, noise)
    locked_at = analysis.lock_time(cycles["edge"], cycles["lock"])
    start = COLD_CYCLES + JITTER_SETTLE
    if not locked_at < cycles["edge"][start]:
        raise BenchError("the jitter run did not hold lock through its record")
    record = cycles["excess"][start:start + JITTER_RECORD]
    return {"jitter": analysis.band_jitter(record), "cpu": cpu, "points": points}


# OTHER BLOCKS

def measure_blocks(setup):
    """Edge jitter of the blocks in the detector path, from .noise at their switching points (s rms)."""
    folder = setup["folder"] / "blocks"
    folder.mkdir(exist_ok=True)
    dco_runs.spice_init(folder)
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
    return {"refbuf": float(found.group(1)) * 1e-15}


# LOGIC

INPUTS = ("clk_ctl", "rst_n", "div", *deck.THERM_NODES, "done", "up")
OUTPUTS = (*deck.COARSE_BITS, *deck.FINE_BITS, "tdc_en", "div_rst", "pfd_rst_n", "lock")


def model_top(parameters, swing_code):
    """pll_ctrl_cosim with the swing detector as a threshold on the tail code, and the codes in
    binary, which needs 15 bridges where the bank lines need 83."""
    overrides = ", ".join(f".{key}({value})" for key, value in parameters.items())
    return f"""`timescale 1ns/1ps
// Loop-model top: the d_cosim wrapper with a threshold swing detector and binary DCO codes.
module model_cosim (
  input  logic [{len(INPUTS) - 1}:0] in_vec,
  output logic [{len(OUTPUTS) - 1}:0] out_vec
);
  logic [31:0] coarse_low;
  logic [30:0] coarse_high;
  logic [19:0] fine_vec;
  logic [29:0] status_vec;
  logic [3:0] tail_code;
  logic [8:0] fine;
  logic swing_high;

  // in_vec: clk_ctl, rst_n, clk_div, q0..q9, done, up; the wrapper takes clk_div before rst_n
  pll_ctrl_cosim #({overrides}) u_wrapper (
    .in_vec({{in_vec[14], in_vec[12], in_vec[13], in_vec[11:0], swing_high}}),
    .coarse_low, .coarse_high, .fine_vec, .status_vec
  );

  for (genvar k = 0; k < 4; k++) begin : g_tail
    assign tail_code[k] = status_vec[21 - k];
  end
  for (genvar k = 0; k < 9; k++) begin : g_fine
    assign fine[k] = status_vec[17 - k];
  end
  assign swing_high = (tail_code >= 4'd{swing_code});
  assign out_vec = {{6'($countones({{coarse_low, coarse_high}})), fine, status_vec[27], status_vec[26],
                    status_vec[25], status_vec[24]}};
endmodule
"""


def model_logic(swing_code, parameters=None):
    return deck.Logic(parameters=parameters or {}, top=model_top(parameters or {}, swing_code),
                      wrapper=ROOT / "tb" / "pll_ctrl_cosim.sv", inputs=INPUTS, outputs=OUTPUTS)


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
        frequencies, seconds = dco_runs.run_codes(folder, f"c{band}", band, FIT_CODES, temperature, FIT_STEP, tail)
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
                                   COLD_CYCLES * deck.PERIOD)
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
    isf = measure_isf(setup)
    clock.lap("isf")
    blocks = measure_blocks(setup)
    clock.lap("blocks")

    # LINEAR LOOP
    line = linear(dco["fit"], tdc, isf, blocks, setup["temperature"])
    clock.lap("linear")

    # MODEL RUNS
    logic = model_logic(tail)
    sweep = lock_sweep(setup, logic, dco["fit"], tdc)
    clock.lap("lock_sweep")
    times = np.array([result["lock"] for result in sweep])
    failures = int(np.count_nonzero(~np.isfinite(times)))
    worst = worst_lock(sweep)
    cold_worst = worst_lock([result for result in sweep if result["temperature"] == FIT_TEMPERATURES[0]])
    ramp = ramp_run(setup, logic, dco["fit"], tdc, cold_worst["phase"])
    clock.lap("ramp")
    jitter = jitter_run(setup, logic, dco["fit"], tdc, isf, blocks)
    clock.lap("jitter")

    # REPORT
    fit = dco["fit"]
    print(f"tail code {tail}; DCO fit (1/GHz^2): " + ", ".join(f"{k} {getattr(fit, k):.6e}" for k in dco_fit.TERMS))
    print(f"DCO runs (band, C, step, CPU s): {dco['runs']}")
    print(f"TDC code edges (ps): {' '.join(f'{e * 1e12:.2f}' for e in tdc['edges'])}")
    print(f"lock sweep (C, phase, us): " + "; ".join(
        f"{r['temperature']:.0f} {r['phase']:.3f} {r['lock'] * 1e6:.2f}" for r in sweep))
    print(f"budget (ps rms): " + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in line["budget"].items()))
    lock_us = worst["lock"] * 1e6 if failures == 0 else COLD_CYCLES * deck.PERIOD * 1e6
    figures = {
        "jitter_ps": max(line["budget"]["total"], jitter["jitter"]) * 1e12,
        "jitter_linear_ps": line["budget"]["total"] * 1e12,
        "jitter_time_domain_ps": jitter["jitter"] * 1e12,
        "bandwidth_mhz": line["bandwidth_calibrated"] / 1e6,
        "bandwidth_reset_mhz": line["bandwidth_reset"] / 1e6,
        "phase_margin_deg": min(line["margin_calibrated"], line["margin_reset"]),
        "phase_margin_acquisition_deg": line["margin_acquisition"],
        "loop_gain": line["g"],
        "kp_calibrated": line["kp"],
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
        "refbuf_jitter_fs": blocks["refbuf"] * 1e15,
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in clock.parts.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, ImportError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
