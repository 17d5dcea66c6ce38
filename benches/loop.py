#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_measure as lm  # noqa: E402
from kit_cells import KitCellError, write_kit_cells  # noqa: E402

F_TARGET = 3.2e9
F_REF = 100e6
PERIOD = 1 / F_REF
STEP_ERROR = 17.5e-12          # 5 half-steps of the 7 ps typical TDC step
LOCK_CYCLES = 22               # the 16-cycle lock window fills and the flag is seen to hold
SHORT_CYCLES = 10              # the count and sign need ten cycles; slow and fast stop there for CPU time
LOCK_WINDOW = 16
COARSE_GUESS = {"typ": 30, "slow": 17, "fast": 47}   # bands nearest 3.2 GHz in the dco bench
COARSE_STEP_GUESS = 10e6
REF_START = 2e-9              # the DCO settles from its kick in under 10 ns, before the first divided edge
PRESET_STOP = 28e-9
ALIGN_STOP = 14e-9
FINE_LOW, FINE_HIGH = 128, 384
FRACTION = 4096                # integrator fraction bits of the wrapper
MAX_STEP = 1 / (F_TARGET * 50)

COARSE_NODES = [f"c{k}" for k in range(63)]
FINE_NODES = [f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)]
STATUS_NODES = (["bias_en", "dco_en", "tdc_en", "div_rst", "pfd_rst_n", "lock"]
                + [f"fine{k}" for k in range(9)] + [f"word{k}" for k in range(6)])
TDC_NODES = [f"q{k}" for k in range(10)] + ["lead", "done"]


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
def compile_logic(run_dir, name, coarse, integrator, loop_enable, second=None):
    params = {
        "Coarse": coarse,
        "Integrator": integrator,
        "LockWindow": LOCK_WINDOW,
        "LoopEn": int(loop_enable),
        "StartCycles": 0,
        "HoldPresets": 1,
    }
    if second is not None:
        params["IntegratorSecond"], params["SecondCycle"] = second
    vvp = run_dir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", "-o", str(vvp)]
    command += [f"-Ppll_ctrl_cosim.{key}={value}" for key, value in params.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command += [str(ROOT / "tb" / "pll_ctrl_cosim.sv")]
    subprocess.run(command, check=True)
    return vvp


# KIT CELLS
def kit_cells(run_dir, names):
    """The kit's standard cells that the levels above the leaf blocks use and the netlist lacks."""
    return write_kit_cells(run_dir, names, Path(os.environ["SIGNOFF_NETLIST"]).read_text())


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


def write_deck(run_dir, name, vvp, ref_delay, stop, save_every):
    vdd = float(os.environ["SIGNOFF_VDD"])
    digital_in = ["clk_ctl", "rst_n"] + TDC_NODES
    digital_out = COARSE_NODES + FINE_NODES + STATUS_NODES
    # The enables are tied high by sources and the controller's enables are only watched (m*).
    # The bridges have no level in the operating point, and each starts at 0 for its first
    # 100 ps, which would pull the bias enable low at the start of every run.
    analog_out = ([f"l{node}" for node in COARSE_NODES + FINE_NODES]
                  + ["mbias_en", "mdco_en", "mtdc_en", "ldiv_rst", "lpfd_rst_n"]
                  + ["lock"] + [f"fine{k}" for k in range(9)] + [f"word{k}" for k in range(6)])
    top_ports = (["vdd", "0", "ref_in", "clk_out", "clk_ctl", "div"] + TDC_NODES
                 + ["lbias_en", "ldco_en", "ltdc_en", "ldiv_rst", "lpfd_rst_n"]
                 + [f"l{node}" for node in FINE_NODES] + [f"l{node}" for node in COARSE_NODES])
    cycles = int(stop / PERIOD) + 1
    deck = f"""backbeat-tank transistor loop, {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {kit_cells(run_dir, ["sg13g2_buf_1"])}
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
.options method=trap reltol=1e-3

.control
set num_threads=1
tran {save_every:.3e} {stop:.4e} 0 {MAX_STEP:.4e}
rusage trantime
let dco = v(xtop.outp) - v(xtop.outn)
let ref = v(xtop.ref)
let fine_code = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7) + 256*v(fine8))/{vdd}
let word_code = (v(word0) + 2*v(word1) + 4*v(word2) + 8*v(word3) + 16*v(word4) - 32*v(word5))/{vdd}
let lock_level = v(lock)/{vdd}
let enables = (v(mbias_en) + v(mdco_en) + v(mtdc_en))/(3*{vdd})
let supply_current = i(vsupply)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name}.dat dco ref v(div) fine_code word_code lock_level supply_current enables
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
    data = np.loadtxt(run_dir / (deck.stem + ".dat"), skiprows=1)
    if data.ndim != 2 or data.shape[1] != 9:
        raise BenchError(f"unexpected columns in {deck.stem}.dat")
    columns = ["time", "dco", "ref", "div", "fine", "word", "lock", "current", "enables"]
    if not cpu:
        raise BenchError(f"no transient analysis time in {log}")
    cpu_seconds = float(cpu.group(1))
    late = data[:, 0] > 0.5e-9
    if np.any(data[late, 8] < 0.99):
        raise BenchError(f"the controller drops an enable that {deck.stem} ties high")
    return {key: data[:, k] for k, key in enumerate(columns)}, cpu_seconds


# MEASUREMENTS
def frequency(wave, start, stop):
    edges = lm.crossings(wave["time"], wave["dco"], 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise BenchError(f"too few DCO edges between {start:.3g} and {stop:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def clk_ctl_edges(wave, vdd):
    """clk_ctl rises where the buffered reference falls."""
    return lm.crossings(wave["time"], wave["ref"], vdd / 2, rising=False)


def preset_run(run_dir, corner, vdd, coarse):
    """Open loop at FINE_LOW up to the second clk_ctl edge and at FINE_HIGH after it."""
    name = f"preset_c{coarse}"
    vvp = compile_logic(run_dir, name, coarse, FINE_LOW * FRACTION, False,
                        second=(FINE_HIGH * FRACTION, 2))
    deck = write_deck(run_dir, name, vvp, 0.0, PRESET_STOP, 2e-12)
    wave, cpu = run_deck(run_dir, deck)
    clk = clk_ctl_edges(wave, vdd)
    switch = clk[1]
    f_low = frequency(wave, clk[0] + 2e-9, switch - 0.5e-9)
    f_high = frequency(wave, switch + 2e-9, PRESET_STOP - 0.5e-9)
    lsb = (f_high - f_low) / (FINE_HIGH - FINE_LOW)
    if lsb <= 0:
        raise BenchError("the fine code does not raise the frequency")
    fine = FINE_LOW + (F_TARGET - f_low) / lsb
    print(f"preset run, coarse {coarse}: {f_low/1e9:.5f} GHz at fine {FINE_LOW}, "
          f"{f_high/1e9:.5f} GHz at fine {FINE_HIGH}, 3.2 GHz at fine {fine:.2f}")
    return {"fine": fine, "lsb": lsb, "release": clk[0], "cpu": cpu}


def find_preset(run_dir, corner, vdd):
    coarse = COARSE_GUESS[corner]
    cpu = 0.0
    for attempt in range(3):
        preset = preset_run(run_dir, corner, vdd, coarse)
        cpu += preset["cpu"]
        if 64 <= preset["fine"] <= 448:
            preset["coarse"], preset["cpu"] = coarse, cpu
            return preset
        offset = (preset["fine"] - 256) * preset["lsb"]
        coarse = min(max(coarse - int(round(offset / COARSE_STEP_GUESS)), 0), 63)
    raise BenchError("no coarse band puts 3.2 GHz inside the fine range")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cycles = int(os.environ.get("BACKBEAT_STEP_CYCLES", LOCK_CYCLES if corner == "typ" else SHORT_CYCLES))

    # PRESET CODES FROM THIS CORNER'S OWN DCO RUNS
    preset = find_preset(run_dir, corner, vdd)
    fine, coarse = preset["fine"], preset["coarse"]
    integrator = int(round(fine * FRACTION))

    # DIVIDED EDGE AT THE PRESET, LOOP OPEN
    # The step run is the same circuit with the same presets up to its first word, so its first
    # divided edge comes where this run puts it, and the reference is moved to lead it by STEP_ERROR.
    vvp = compile_logic(run_dir, "align", coarse, integrator, False)
    deck = write_deck(run_dir, "align", vvp, 0.0, ALIGN_STOP, 2e-12)
    wave, cpu_align = run_deck(run_dir, deck)
    release = clk_ctl_edges(wave, vdd)[0]
    div_edges = lm.crossings(wave["time"], wave["div"], vdd / 2)
    ref_edges = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    div_edges = div_edges[div_edges > release]
    ref_edges = ref_edges[ref_edges > release]
    if div_edges.size == 0 or ref_edges.size == 0:
        raise BenchError("no divided or reference edge after the release in the align run")
    ref_delay = div_edges[0] - ref_edges[0] - STEP_ERROR
    print(f"align run: first divided edge {div_edges[0]*1e9:.4f} ns, buffered reference "
          f"{ref_edges[0]*1e9:.4f} ns, reference moved by {ref_delay*1e12:.1f} ps")
    ref_index = int(round((div_edges[0] - REF_START) / PERIOD))

    # STEP RUN
    stop = (ref_index + cycles) * PERIOD + REF_START + 2e-9
    vvp = compile_logic(run_dir, "step", coarse, integrator, True)
    deck = write_deck(run_dir, "step", vvp, ref_delay, stop, 2e-12)
    wave, cpu_step = run_deck(run_dir, deck)

    ref_edges = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    div_edges = lm.crossings(wave["time"], wave["div"], vdd / 2)
    dco_edges = lm.crossings(wave["time"], wave["dco"], 0.0)
    ref_edges = ref_edges[ref_edges > preset["release"]]
    div_edges = div_edges[div_edges > preset["release"]]
    errors = lm.phase_errors(ref_edges, div_edges, PERIOD)
    counts = lm.cycle_counts(dco_edges, div_edges, 10)
    samples = ref_edges[:errors.size] + 0.7 * PERIOD
    fine_codes = np.interp(samples, wave["time"], wave["fine"])
    fine_before = np.interp(ref_edges[0] - 1e-9, wave["time"], wave["fine"])
    sign_ok = lm.correction_sign_ok(errors, np.concatenate([[fine_before], fine_codes]), 10)
    lock_flags = np.interp(samples, wave["time"], wave["lock"])
    np.savetxt(run_dir / "step_cycles.dat",
               np.column_stack([np.arange(errors.size), errors * 1e12, fine_codes[:errors.size],
                                lock_flags[:errors.size]]),
               header="cycle phase_error_ps fine_code lock", fmt="%.6g")

    print(f"corner {corner}: coarse {coarse}, fine preset {fine:.2f}, lsb {preset['lsb']/1e3:.1f} kHz")
    print(f"counts of the first ten cycles: {' '.join(str(c) for c in counts)}")
    print(f"phase error by cycle (ps): {' '.join(f'{e*1e12:.1f}' for e in errors)}")
    print(f"fine code by cycle: {' '.join(f'{c:.0f}' for c in fine_codes)}")
    print(f"cycles_count = {lm.worst_count(counts, 32)}")
    print(f"cycles_sign_ok = {sign_ok}")
    if corner == "typ":
        power = lm.mean_power(wave["time"], wave["current"], vdd, ref_edges[-9], ref_edges[-1])
        print(f"power_mw = {power * 1e3:.3f}")
    if cycles >= LOCK_CYCLES:
        locked = lm.lock_held(wave["time"], wave["lock"], 0.5)
        lock_at = wave["time"][np.argmax(wave["lock"] > 0.5)] if locked else float("nan")
        print(f"locked = {locked}")
        print(f"lock_time_ns = {lock_at*1e9:.1f}")
    print(f"step_cycles = {errors.size}")
    print(f"phase_error_first_ps = {errors[0]*1e12:.2f}")
    print(f"phase_error_last_ps = {errors[-1]*1e12:.2f}")
    print(f"preset_fine_code = {fine:.2f}")
    print(f"preset_coarse_code = {coarse}")
    print(f"cpu_preset_s = {preset['cpu'] + cpu_align:.1f}")
    print(f"cpu_step_s = {cpu_step:.1f}")
    print(f"cpu_per_cycle_s = {cpu_step / (stop / PERIOD):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitCellError, lm.MeasureError, subprocess.CalledProcessError, OSError,
            KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
