#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import amplitude  # noqa: E402
import controller  # noqa: E402
import dco_runs  # noqa: E402
import loop_measure as lm  # noqa: E402
import settling  # noqa: E402
import tdc_measure  # noqa: E402
import tdc_transfer  # noqa: E402
from kit_cells import KitCellError, write_kit_cells  # noqa: E402

F_TARGET = 3.2e9
F_REF = 100e6
PERIOD = 1 / F_REF
DCO_CYCLES_TO_FIRST_EDGE = 16  # the divider chain's first divided edge after its release
START_HALF_STEPS = 9           # outside the lock band of +-5 half-steps
SEARCH_TAIL = 15               # tail code of the band search, before the amplitude search
LOCK_WINDOW = 8                 # the lock window register of the step run, so that lock can rise inside it
STEP_CYCLES = {"typ": 12, "slow": 10, "fast": 10}
COARSE_GUESS = {"typ": 30, "slow": 17, "fast": 47}
FINE_LOW, FINE_HIGH = 128, 384
REF_START = 2e-9               # the DCO settles from its start kick before the first divided edge
ALIGN_STOP = 13.5e-9           # just past the first divided edge, near 12 ns
MAX_STEP = 1 / (F_TARGET * 50)
FRACTION = 4096                # integrator fraction bits

COARSE_NODES = [f"c{k}" for k in range(63)]
FINE_NODES = [f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)]
TAIL_NODES = [f"a{k}" for k in range(4)]
STATUS_NODES = (["bias_en", "dco_en", "tdc_en", "div_rst", "pfd_rst_n", "lock", "clk_good", "irq"]
                + TAIL_NODES + [f"fine{k}" for k in range(9)] + [f"word{k}" for k in range(5)]
                + [f"state{k}" for k in range(4)])
TDC_NODES = [f"q{k}" for k in range(10)] + ["done", "up_hold"]
PRESET_START = {"SkipWait": 1, "AmpBypass": 1, "BandBypass": 1, "RatioBypass": 1, "GainBypass": 1}
# The transistor step run costs about 50 CPU seconds a simulated nanosecond, some two hours of one
# thread at typical, which CI cannot hold. It runs only with LOOP_STEP_RUN=1 (make loop).
STEP_RUN = os.environ.get("LOOP_STEP_RUN") == "1"


class BenchError(RuntimeError):
    pass


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


# LOGIC
def compile_logic(run_dir, name, settings):
    vvp = run_dir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-s", "pll_ctrl_cosim", "-o", str(vvp)]
    command += [f"-Ppll_ctrl_cosim.{key}={value}" for key, value in settings.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command += [str(ROOT / "tb" / "pll_ctrl_cosim.sv")]
    subprocess.run(command, check=True, capture_output=True)
    return vvp


def preset_settings(coarse, tail, fine, loop_closed):
    settings = dict(PRESET_START, Coarse=coarse, Tail=tail, Integrator=int(round(fine * FRACTION)),
                    LockWindow=LOCK_WINDOW, Pin=0 if loop_closed else 1)
    return settings


# DECK
def reference_pwl(delay, cycles, vdd):
    """Rising edges at k*10 ns + 2 ns + delay, falling edges at k*10 ns + 7 ns, 0.5 ns edges."""
    edge = 0.5e-9
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = k * PERIOD + REF_START + delay
        fall = k * PERIOD + REF_START + PERIOD / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def write_deck(run_dir, name, vvp, ref_delay, stop):
    vdd = float(os.environ["SIGNOFF_VDD"])
    digital_in = ["clk_ctl", "div", "rst_n"] + TDC_NODES + ["swing_high"]
    digital_out = COARSE_NODES + FINE_NODES + STATUS_NODES
    # The enables are tied high by sources and the controller's own enables are only watched
    # (m*). The bridges have no level in the operating point, and each starts at 0 for its first
    # 100 ps, which would pull the bias enable low at the start of every run.
    analog_out = ([f"l{node}" for node in COARSE_NODES + FINE_NODES]
                  + ["mbias_en", "mdco_en", "mtdc_en", "ldiv_rst", "lpfd_rst_n", "lock", "clk_good", "irq"]
                  + [f"l{node}" for node in TAIL_NODES]
                  + [f"fine{k}" for k in range(9)] + [f"word{k}" for k in range(5)]
                  + [f"state{k}" for k in range(4)])
    top_ports = (["vdd", "0", "ref_in", "clk_out", "clk_ctl", "div"] + TDC_NODES + ["swing_high"]
                 + ["lbias_en", "ldco_en", "ltdc_en", "ldiv_rst", "lpfd_rst_n"]
                 + [f"l{node}" for node in TAIL_NODES + FINE_NODES + COARSE_NODES])
    cycles = int(stop / PERIOD) + 1
    cells = write_kit_cells(run_dir, ["sg13g2_buf_1"], Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    saved = ["v(xtop.outp)", "v(xtop.outn)", "v(xtop.ref)", "v(div)", "v(lock)", "i(vsupply)",
             "v(mbias_en)", "v(mdco_en)", "v(mtdc_en)", "v(xtop.up)", "v(xtop.dn)"]
    saved += [f"v(fine{k})" for k in range(9)] + [f"v(word{k})" for k in range(5)]
    deck = f"""backbeat-tank transistor loop, {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {cells}
.include {ROOT / 'circuits' / 'dco.sp'}
.include {ROOT / 'circuits' / 'div_chain.sp'}
.include {ROOT / 'circuits' / 'pll_analog.sp'}

* SUPPLY AND REFERENCE
vsupply vdd 0 {{vdd}}
vref ref_source 0 PWL({reference_pwl(ref_delay, cycles, vdd)})
rref ref_source ref_in 50
vreset rst_n 0 PWL(0 0 1n 0 1.1n {{vdd}})
vbias_en lbias_en 0 {{vdd}}
vdco_en ldco_en 0 {{vdd}}
vtdc_en ltdc_en 0 {{vdd}}

* ANALOG TOP
{wrap(["xtop"] + top_ports + ["pll_analog"])}
cclk_out clk_out 0 200f

* LOGIC
{wrap(["alogic_in", "["] + digital_in + ["]", "["] + ["d_" + n for n in digital_in] + ["]", "logic_in"])}
.model logic_in adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
{wrap(["alogic", "["] + ["d_" + n for n in digital_in] + ["]", "["] + ["d_" + n for n in digital_out] + ["]", "pll_logic"])}
.model pll_logic d_cosim (simulation="ivlng" sim_args=["{vvp}"] delay=50p)
{wrap(["alogic_out", "["] + ["d_" + n for n in digital_out] + ["]", "["] + analog_out + ["]", "logic_out"])}
.model logic_out dac_bridge (out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)

* START
* The transient starts from its own operating point, in which the tied enables hold the bias at
* its current. A uic start from saved node voltages kicked the bias line to near 0 V, and the
* DCO then drifted by 10 to 30 MHz over 100 ns while the bias recovered.
.ic v(xtop.outp)={{vdd/2+0.2}} v(xtop.outn)={{vdd/2-0.2}}
.options method=trap reltol=1e-3 klu
.save {' '.join(saved)}

.control
set num_threads=1
tran 2p {stop:.4e} 0 {MAX_STEP:.4e}
rusage trantime
let dco = v(xtop.outp) - v(xtop.outn)
let ref = v(xtop.ref)
let fine_code = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7) + 256*v(fine8))/{vdd}
let word_code = (v(word0) + 2*v(word1) + 4*v(word2) + 8*v(word3) - 16*v(word4))/{vdd}
let lock_level = v(lock)/{vdd}
let enables = (v(mbias_en) + v(mdco_en) + v(mtdc_en))/(3*{vdd})
let supply_current = i(vsupply)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.dat dco ref v(div) fine_code word_code lock_level supply_current enables v(xtop.up) v(xtop.dn)
.endc
.end
"""
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    return path


def run_deck(run_dir, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    cpu = re.search(r"Transient analysis time = ([0-9.eE+-]+)", text)
    if not cpu:
        raise BenchError(f"no transient analysis time in {log}")
    data = np.loadtxt(run_dir / (deck.stem + ".dat"), skiprows=1, ndmin=2)
    if data.shape[1] != 11:
        raise BenchError(f"unexpected columns in {deck.stem}.dat")
    columns = ["time", "dco", "ref", "div", "fine", "word", "lock", "current", "enables", "up", "dn"]
    wave = {key: data[:, k] for k, key in enumerate(columns)}
    return wave, float(cpu.group(1))


def check_enables(wave, vdd, name):
    """The controller must raise its enables on the first clk_ctl edge and never drop them."""
    after = wave["time"] > clk_ctl_edges(wave, vdd)[0] + 1e-9
    if np.any(wave["enables"][after] < 0.99):
        raise BenchError(f"the controller drops an enable that {name} ties high")


# MEASUREMENTS
def frequency(wave, start, stop):
    edges = lm.crossings(wave["time"], wave["dco"], 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise BenchError(f"too few DCO edges between {start:.3g} and {stop:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def clk_ctl_edges(wave, vdd):
    """clk_ctl rises where the buffered reference falls."""
    edges = lm.crossings(wave["time"], wave["ref"], vdd / 2, rising=False)
    if edges.size == 0:
        raise BenchError("no clk_ctl edge in the run")
    return edges


# PRESET FROM THE DCO ALONE
def band_and_code(run_dir, corner, temperature, tail, coarse):
    """Coarse band and fine code for 3.2 GHz from runs of the DCO with its loads."""
    cpu = 0.0
    for attempt in range(3):
        (f_low, f_high), seconds = dco_runs.run_codes(run_dir, f"band{coarse}_tail{tail}", coarse,
                                                      [FINE_LOW, FINE_HIGH], temperature, MAX_STEP, tail)
        cpu += seconds
        lsb = (f_high - f_low) / (FINE_HIGH - FINE_LOW)
        if lsb <= 0:
            raise BenchError("the fine code does not raise the frequency")
        fine = FINE_LOW + (F_TARGET - f_low) / lsb
        print(f"dco run, coarse {coarse}, tail {tail}: {f_low/1e9:.5f} GHz at fine {FINE_LOW}, {f_high/1e9:.5f} GHz "
              f"at fine {FINE_HIGH}, 3.2 GHz at fine {fine:.2f}")
        if 64 <= fine <= 448:
            return coarse, fine, lsb, cpu
        coarse = min(max(coarse + int(round((fine - 256) * lsb / 10e6)) * -1, 0), 63)
    raise BenchError("no coarse band puts 3.2 GHz inside the fine range")


def report_common(corner, tail, coarse, fine, lsb, tdc, search, settle, cpu_dco, cpu_align, skew_shift):
    print(f"corner {corner}: tail code {tail}, coarse {coarse}, fine preset {fine:.2f}, "
          f"lsb {lsb/1e3:.1f} kHz")
    print(f"settling run: lock after {settle.lock_time*1e6:.3f} us, {settle.cycles} cycles, "
          f"{settle.cpu_per_cycle:.2f} CPU s a cycle")
    print(f"settle_locked = {settle.settle_locked}")
    print(f"settle_lock_time_us = {settle.lock_time*1e6:.4f}")
    print(f"tdc_step_ps = {tdc.step*1e12:.3f}")
    print(f"tail_code = {tail}")
    print(f"preset_coarse_code = {coarse}")
    print(f"preset_fine_code = {fine:.2f}")
    print(f"cpu_tdc_s = {tdc.cpu:.1f}")
    print(f"cpu_amplitude_s = {search.cpu:.1f}")
    print(f"cpu_dco_s = {cpu_dco:.1f}")
    print(f"cpu_align_s = {cpu_align:.1f}")
    print(f"cpu_settle_s = {settle.cpu:.1f}")
    print(f"pfd_skew_shift_ps = {skew_shift*1e12:.2f}")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cycles = STEP_CYCLES.get(corner, STEP_CYCLES["slow"])

    # TDC STEP AT THIS CORNER, BESIDE THE DCO RUNS
    # Each side job runs in its own process, so that its CPU time counts only its own runs.
    pool = ProcessPoolExecutor(max_workers=2)
    tdc_job = pool.submit(tdc_transfer.sample, run_dir / "tdc", header, netlist, vdd)

    # BAND, TAIL CODE AND FINE CODE FROM THE DCO ALONE
    # In the order of the sequencer: the band at the full tail, the amplitude search at that band,
    # then the fine code again at the searched tail, whose current pushes the frequency.
    coarse, _, _, cpu_band = band_and_code(run_dir, corner, temperature, SEARCH_TAIL, COARSE_GUESS[corner])
    search = amplitude.search(run_dir / "amplitude", header, netlist, vdd, band=coarse)
    tail = search.code
    coarse, fine_guess, lsb, cpu_dco = band_and_code(run_dir, corner, temperature, tail, coarse)
    cpu_dco += cpu_band

    # OPEN LOOP AT THE GUESS
    # The DCO in the whole loop runs at the time step that the edges of the dividers and buffers
    # force, so its frequency differs by the trap error from the DCO run. This run gives the
    # frequency in the loop at the guessed code, and the first divided edge after the release.
    vvp = compile_logic(run_dir, "align", preset_settings(coarse, tail, fine_guess, False))
    deck = write_deck(run_dir, "align", vvp, 0.0, ALIGN_STOP)
    wave, cpu_align = run_deck(run_dir, deck)
    check_enables(wave, vdd, "align")
    tdc = tdc_job.result()
    step_error = START_HALF_STEPS * tdc.step / 2
    print(f"tdc run: step {tdc.step*1e12:.2f} ps, zero {tdc.zero*1e12:.2f} ps, "
          f"start error {step_error*1e12:.1f} ps")
    release = clk_ctl_edges(wave, vdd)[0]
    f_loop = frequency(wave, REF_START + 4e-9, ALIGN_STOP - 0.3e-9)
    fine = fine_guess + (F_TARGET - f_loop) / lsb
    div_edges = lm.crossings(wave["time"], wave["div"], vdd / 2)
    ref_edges = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    div_edges = div_edges[div_edges > release]
    ref_edges = ref_edges[ref_edges > release]
    if div_edges.size == 0 or ref_edges.size == 0:
        raise BenchError("no divided or reference edge after the release in the align run")
    # The PFD's skew against its pins at the first edge pair: the loop's refbuf and divider give
    # edges of their own slews, the tdc bench two identical ones, so the model's quantiser moves by
    # the difference (design notes, closed loop on transistors).
    first_ref = ref_edges[np.argmin(np.abs(ref_edges - div_edges[0]))]
    skew_loop = lm.pfd_skew(wave["time"], wave["up"], wave["dn"], vdd / 2, first_ref, div_edges[0])
    skew_shift = tdc.pfd_skew - skew_loop
    print(f"pfd skew: {skew_loop*1e12:.2f} ps in the loop, {tdc.pfd_skew*1e12:.2f} ps in the tdc sample, "
          f"model TDC edges moved by {skew_shift*1e12:.2f} ps")
    # The loop settles where the word crosses zero, at the line's zero moved by the skew, which the
    # drawn line puts 6 to 16 ps below zero input; the step run starts that far from it.
    lock_point = tdc.zero + skew_shift
    first_div = div_edges[0] + DCO_CYCLES_TO_FIRST_EDGE * (1 / F_TARGET - 1 / f_loop)
    ref_delay = first_div - ref_edges[0] - (lock_point + step_error)
    print(f"align run: {f_loop/1e9:.5f} GHz at fine {fine_guess:.2f} in the loop, preset fine {fine:.2f}, "
          f"reference moved by {ref_delay*1e12:.1f} ps")
    ref_index = int(round((div_edges[0] - REF_START) / PERIOD))

    # SETTLING RUN, BESIDE THE STEP RUN
    # Its own process, so that its CPU time counts only its own ngspice runs.
    fit = agreement.local_fit(f_loop, fine_guess, lsb)
    settle_job = pool.submit(settling.settling_run, run_dir / "settle", fit, coarse, tail, vdd, header, netlist,
                             tdc.step, fit_temperature=temperature)

    if not STEP_RUN:
        settle = settle_job.result()
        pool.shutdown()
        report_common(corner, tail, coarse, fine, lsb, tdc, search, settle, cpu_dco, cpu_align, skew_shift)
        print("step_run = 0")
        return

    # STEP RUN
    stop = (ref_index + cycles) * PERIOD + REF_START + 2e-9
    vvp = compile_logic(run_dir, "step", preset_settings(coarse, tail, fine, True))
    deck = write_deck(run_dir, "step", vvp, ref_delay, stop)
    wave, cpu_step = run_deck(run_dir, deck)
    check_enables(wave, vdd, "step")

    ref_edges = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    div_edges = lm.crossings(wave["time"], wave["div"], vdd / 2)
    dco_edges = lm.crossings(wave["time"], wave["dco"], 0.0)
    ref_edges = ref_edges[ref_edges > release]
    div_edges = div_edges[div_edges > release]
    errors = lm.phase_errors(ref_edges, div_edges, PERIOD)
    counts = lm.cycle_counts(dco_edges, div_edges, 10)
    samples = ref_edges[:errors.size] + 0.7 * PERIOD
    fine_codes = np.interp(samples, wave["time"], wave["fine"])
    fine_before = np.interp(ref_edges[0] - 1e-9, wave["time"], wave["fine"])
    sign_ok = lm.correction_sign_ok(errors - lock_point, np.concatenate([[fine_before], fine_codes]), 10)
    lock_flags = np.interp(samples, wave["time"], wave["lock"])
    np.savetxt(run_dir / "step_cycles.dat",
               np.column_stack([np.arange(errors.size), errors * 1e12, fine_codes[:errors.size],
                                lock_flags[:errors.size]]),
               header="cycle phase_error_ps fine_code lock", fmt="%.6g")

    words = np.round(np.interp(samples, wave["time"], wave["word"])).astype(int)

    # MODEL FROM THE SAME STATE
    # The model's DCO passes through the frequency that the align run measured in the loop, with
    # the fine LSB of the DCO runs, and its quantiser has this corner's code edges.
    logic = controller.logic_for(tail)(preset_settings(coarse, tail, fine, True))
    model = agreement.model_step(run_dir / "agreement", logic, f_loop, fine_guess, lsb, tdc.edges + skew_shift,
                                 errors[0], errors.size, vdd)
    model_error = agreement.error_pct(errors, model.errors, errors[0] - lock_point)

    settle = settle_job.result()
    pool.shutdown()

    report_common(corner, tail, coarse, fine, lsb, tdc, search, settle, cpu_dco, cpu_align, skew_shift)
    print("step_run = 1")
    print(f"counts of the first ten cycles: {' '.join(str(c) for c in counts)}")
    print(f"phase error by cycle (ps): {' '.join(f'{e*1e12:.1f}' for e in errors)}")
    print(f"model phase error by cycle (ps): {' '.join(f'{e*1e12:.1f}' for e in model.errors)}")
    print(f"word by cycle (half-steps): {' '.join(str(w) for w in words)}")
    print(f"fine code by cycle: {' '.join(f'{c:.0f}' for c in fine_codes)}")
    print(f"cycles_count = {lm.worst_count(counts, 32)}")
    print(f"cycles_sign_ok = {sign_ok}")
    if corner == "typ":
        power = lm.mean_power(wave["time"], wave["current"], vdd, ref_edges[-5], ref_edges[-1])
        locked = lm.lock_held(wave["time"], wave["lock"], 0.5)
        lock_at = wave["time"][np.argmax(wave["lock"] > 0.5)] if locked else float("nan")
        print(f"power_mw = {power * 1e3:.3f}")
        print(f"locked = {locked}")
        print(f"lock_time_ns = {lock_at*1e9:.1f}")
    print(f"model_error_pct = {model_error:.3f}")
    print(f"step_cycles = {errors.size}")
    print(f"lock_point_ps = {lock_point*1e12:.2f}")
    print(f"start_half_steps = {(errors[0] - lock_point) / (tdc.step / 2):.2f}")
    print(f"first_word = {words[0]}")
    print(f"phase_error_first_ps = {errors[0]*1e12:.2f}")
    print(f"phase_error_last_ps = {errors[-1]*1e12:.2f}")
    print(f"transistor_cycles = {(ALIGN_STOP + stop) / PERIOD:.1f}")
    print(f"cpu_step_s = {cpu_step:.1f}")
    print(f"cpu_per_cycle_s = {cpu_step / (stop / PERIOD):.2f}")
    print(f"cpu_model_s = {model.cpu:.1f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitCellError, lm.MeasureError, amplitude.AmplitudeError, dco_runs.DcoRunError,
            tdc_transfer.BenchError, tdc_measure.MeasureError, agreement.AgreementError, settling.SettlingError,
            subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
