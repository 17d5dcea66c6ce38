import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import controller  # noqa: E402
import deck  # noqa: E402
import tdc_ports  # noqa: E402
from kit_cells import write_kit_cells  # noqa: E402

F_TARGET = 3.2e9
PERIOD = deck.PERIOD
FRACTION = 4096                 # integrator fraction bits of the preset
REF_START = 2e-9                # first reference rising edge
REF_EDGE = 0.5e-9               # pad edge, as in the transistor loop
RESET_RELEASE = 1e-9
PRESET_START = {"SkipWait": 1, "AmpBypass": 1, "BandBypass": 1, "RatioBypass": 1, "GainBypass": 1}
ALIGN_CYCLES = 2                # the first divided edge comes one cycle after the release
MAX_STEP = 0.5e-9               # the divided phase must not pass a whole edge in one step
SAVES = ("ref", "div", "lock", "fine", "coarse")


class SettlingError(RuntimeError):
    pass


@dataclass
class Settling:
    settle_locked: int              # 1 when the lock flag rose and stayed high for the hold
    lock_time: float                # divider release to the lock flag, s; NaN without lock
    cycles: int                     # reference cycles from the release to the end of the run
    cpu: float                      # CPU seconds of both transients
    cpu_per_cycle: float
    first_error: float              # s, divided edge after the reference edge at the PFD
    errors: np.ndarray = field(repr=False, default=None)
    fine: np.ndarray = field(repr=False, default=None)
    lock: np.ndarray = field(repr=False, default=None)
    fine_preset: float = 0.0


# PRESET

def fine_for(fit, coarse, temperature, target=F_TARGET):
    codes = np.arange(512)
    frequency = fit.frequency(coarse, codes, temperature)
    if not frequency[0] < target < frequency[-1]:
        raise SettlingError(f"band {coarse} does not reach {target / 1e9:.3f} GHz inside the fine range")
    return float(np.interp(target, frequency, codes))


def settings_for(coarse, tail, fine, lock_window):
    return dict(PRESET_START, Coarse=int(coarse), Tail=int(tail), Integrator=int(round(fine * FRACTION)),
                LockWindow=int(lock_window), Pin=0)


# DECK

def reference_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = k * PERIOD + REF_START
        fall = rise + PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd),
                   (fall + REF_EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def control(stop, hold_cycles, vdd, step, max_step, name):
    """Transient to the lock flag, then hold_cycles more reference cycles; stop is the bound."""
    lines = [".control", "set num_threads=1", "pre_osdi dco_divided.osdi", f"save {' '.join(SAVES)}"]
    if hold_cycles:
        lines += [f"stop when v(lock) > {vdd / 2:.4f}",
                  f"tran {step:.3e} {stop:.6e} 0 {max_step:.3e}",
                  "let points = length(time)",
                  "let t_rise = time[points - 1]",
                  f"if t_rise < {stop - 1e-9:.6e}",
                  "  delete all",
                  f"  let t_end = t_rise + {hold_cycles * PERIOD + 1e-9:.6e}",
                  "  stop when time > $&t_end",
                  "  resume",
                  "end"]
    else:
        lines.append(f"tran {step:.3e} {stop:.6e} 0 {max_step:.3e}")
    lines += ["rusage trantime", "set filetype=binary", f"write {name}.raw {' '.join(SAVES)}", ".endc"]
    return "\n".join(lines)


def deck_text(name, fit, fit_temperature, start, logic_vvp, logic, vdd, header, netlist, cells, stop,
              hold_cycles):
    digital_in = ["clk_ctl", "rst_n", "div", *deck.THERM_NODES, "done", "up_hold"]
    outputs = [f"l{node}" if node in ("tdc_en", "div_rst", "pfd_rst_n") else node for node in logic.outputs]
    coarse_sum = " + ".join(f"{2 ** k}*v(coarse{k})" for k in range(6))
    fine_sum = " + ".join(f"{2 ** k}*v(fine{k})" for k in range(9))
    detector = tdc_ports.instance("xtdc", "vdd", "0", "up", "dn", "clk_ctl", "tdc_en", "up_hold")
    cycles = int(stop / PERIOD) + 1
    return f"""backbeat-tank settling run, {name}
.include {header}
.include {netlist}
.include {cells}

* SUPPLY, RESET AND REFERENCE
vsupply vdd 0 {{vdd}}
vreset rst_n 0 PWL(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 0.1e-9:.3e} {{vdd}})
vref ref_source 0 PWL({reference_pwl(cycles, vdd)})
rref ref_source ref_in 50
xrefbuf vdd 0 ref_in ref clk_ctl refbuf

* OSCILLATOR AND DIVIDERS, BEHAVIOURAL
* The fit is given at its own temperature, so the model's temperature input is held there.
{fit.model_line(vdd, start, capacitance=10e-15)}
vtemp temp 0 {fit_temperature / 100:.4f}
vfnoise fnoise 0 0
vtnoise tnoise 0 0
Bcoarse coarse 0 V = ({coarse_sum})/{vdd}/100
Bfine fine 0 V = ({fine_sum})/{vdd}/100
Ndco coarse fine temp div_rst fnoise tnoise x release freq div_model dco_fit
xbuf_div div div_model vdd 0 sg13g2_buf_1   $ divided clock with a gate's edge
cw_div div 0 10f   $ wire estimate, divided clock to the detector and the logic

* DETECTOR
xpfd vdd 0 ref div pfd_rst_n up dn pfd
{chr(10).join(detector)}

* LOGIC INTERFACE
xbuf_tdc_en tdc_en ltdc_en vdd 0 sg13g2_buf_1
xbuf_div_rst div_rst ldiv_rst vdd 0 sg13g2_buf_1
xbuf_pfd_rst_n pfd_rst_n lpfd_rst_n vdd 0 sg13g2_buf_1

* LOGIC
{deck.wrap(["alogic_in", "["] + digital_in + ["]", "["] + ["d_" + n for n in digital_in] + ["]", "logic_in"])}
.model logic_in adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
{deck.wrap(["alogic", "["] + ["d_" + n for n in digital_in] + ["]", "["] + ["d_" + n for n in logic.outputs] + ["]", "pll_logic"])}
.model pll_logic d_cosim (simulation="ivlng" sim_args=["{logic_vvp}"] delay=50p)
{deck.wrap(["alogic_out", "["] + ["d_" + n for n in logic.outputs] + ["]", "["] + outputs + ["]", "logic_out"])}
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* START
.ic v(x)=0 v(release)=0
.options method=trap reltol=1e-3 klu
{control(stop, hold_cycles, vdd, 5e-12, MAX_STEP, name)}
.end
"""


# RUNS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text):
    """Run one deck; the CPU time is the whole ngspice process, the logic included."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log = path.with_suffix(".log")
    before = cpu_seconds()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    cpu = cpu_seconds() - before
    report = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", report, re.M | re.I):
        raise SettlingError(f"ngspice failed on {path.name}, see {log}")
    wave = deck.read_raw(Path(folder) / f"{name}.raw")
    missing = [vector for vector in ("time",) + SAVES if vector not in wave]
    if missing:
        raise SettlingError(f"{name}.raw lacks {missing}")
    return wave, cpu


def crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def edge_errors(wave, vdd, release):
    """Divided edge less reference edge at the PFD pins, for each reference edge after the release."""
    ref = crossings(wave["time"], wave["ref"], vdd / 2)
    div = crossings(wave["time"], wave["div"], vdd / 2)
    ref = ref[ref > release]
    div = div[div > release]
    if ref.size == 0 or div.size == 0:
        raise SettlingError("no reference or divided edge after the release")
    errors = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) >= PERIOD / 2:
            break
        errors.append(nearest - edge)
    return ref[:len(errors)], np.array(errors)


def release_time(wave, vdd):
    """The divider and the PFD are released on the first clk_ctl edge, where ref falls."""
    ref = wave["ref"]
    above = ref > vdd / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise SettlingError("no clk_ctl edge in the run")
    return float(wave["time"][falls[0] + 1])


def held(edges, lock, first, count):
    """1 when the flag is high at every edge from index first for count edges."""
    if first + count > lock.size:
        return 0
    return int(np.all(lock[first:first + count]))


def settling_run(folder, fit, coarse, tail, vdd, header, netlist, tdc_step, logic=None, fit_temperature=27.0,
                 error_half_steps=12, frequency_error_lsb=-4, lock_window=16, hold_cycles=64, max_cycles=400):
    """The loop with the behavioural DCO and dividers and the transistor refbuf, PFD and TDC line,
    from a phase and a frequency error until the lock flag has been high for hold_cycles.

    logic(settings) returns the deck.Logic of the controller with those register presets, by
    default the model's own controller top. The first divided edge is placed error_half_steps TDC half-steps behind the reference edge by a
    short run from the same start, and the fine code starts frequency_error_lsb from the code of
    the target.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / "dco_divided.osdi").is_file():
        deck.compile_models(folder)
    init = folder / ".spiceinit"
    if not init.is_file():
        import dco_runs
        dco_runs.spice_init(folder)
    needed = ["sg13g2_buf_1"]
    cells = write_kit_cells(folder, needed, Path(netlist).read_text())

    target = fine_for(fit, coarse, fit_temperature)
    preset = target + frequency_error_lsb
    settings = settings_for(coarse, tail, preset, lock_window)
    control_logic = (logic or controller.logic_for(tail))(settings)
    vvp = deck.compile_logic(folder, control_logic, "settle")
    error = error_half_steps * tdc_step / 2

    # ALIGNMENT
    # The first divided edge comes before any code change, so a short run from the same start
    # gives its time, and the release phase of the model moves it to the error wanted.
    start = 0.5
    stop = REF_START + ALIGN_CYCLES * PERIOD
    text = deck_text("align", fit, fit_temperature, start, vvp.name, control_logic, vdd, header, netlist, cells,
                     stop, 0)
    wave, cpu_align = simulate(folder, "align", text)
    release = release_time(wave, vdd)
    _, errors = edge_errors(wave, vdd, release)
    start += (errors[0] - error) / PERIOD
    if not 0.5 < start < 0.9:
        raise SettlingError(f"the first divided edge needs a release phase of {start:.3f} cycles")

    # SETTLING RUN
    stop = REF_START + (max_cycles + 1) * PERIOD
    text = deck_text("settle", fit, fit_temperature, start, vvp.name, control_logic, vdd, header, netlist, cells,
                     stop, hold_cycles)
    wave, cpu = simulate(folder, "settle", text)
    release = release_time(wave, vdd)
    edges, errors = edge_errors(wave, vdd, release)
    lock = np.interp(edges + 0.7 * PERIOD, wave["time"], wave["lock"]) > vdd / 2
    fine = np.round(np.interp(edges + 0.7 * PERIOD, wave["time"], wave["fine"]) * 100, 3)
    rises = np.nonzero(lock)[0]
    first = int(rises[0]) if rises.size else -1
    locked = held(edges, lock, first, hold_cycles) if first >= 0 else 0
    cycles = int(round((wave["time"][-1] - release) / PERIOD))
    return Settling(settle_locked=locked, lock_time=float(edges[first] - release) if first >= 0 else float("nan"),
                    cycles=cycles, cpu=cpu + cpu_align, cpu_per_cycle=cpu / max(cycles, 1), first_error=float(errors[0]),
                    errors=errors, fine=fine, lock=lock.astype(int), fine_preset=preset)
