import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
F_REF = 100e6
PERIOD = 1 / F_REF
N_DIV = 32
THERM_NODES = [f"q{k}" for k in range(10)]
COARSE_BITS = [f"coarse{k}" for k in range(5, -1, -1)]
FINE_BITS = [f"fine{k}" for k in range(8, -1, -1)]
GAIN_BITS = [f"{name}{k}" for name in ("kp", "ki") for k in range(7, -1, -1)]
SAVES = ("err", "x", "release", "freq", "lock", "coarse", "fine", "kp", "ki")


class DeckError(RuntimeError):
    pass


@dataclass
class DcoFit:
    """1/f^2 in 1/GHz^2 = a0 + a1 dt + a2 dt^2 + (b0 + b1 dt) coarse + (c0 + c1 dt) fine + d0 fine^2
    + e0 coarse fine, with dt = T - 27 C."""

    a0: float
    a1: float = 0.0
    a2: float = 0.0
    b0: float = 0.0
    b1: float = 0.0
    c0: float = 0.0
    c1: float = 0.0
    d0: float = 0.0
    e0: float = 0.0
    delay: float = 0.0
    trap_step: float = 0.0

    def frequency(self, coarse, fine, temperature=27.0):
        dt = np.asarray(temperature, dtype=float) - 27.0
        inverse = (self.a0 + self.a1 * dt + self.a2 * dt ** 2 + (self.b0 + self.b1 * dt) * coarse
                   + (self.c0 + self.c1 * dt) * fine + self.d0 * np.square(fine) + self.e0 * coarse * fine)
        return 1e9 / np.sqrt(inverse)

    def model_line(self, vdd, start=0.5, capacitance=0.0):
        values = " ".join(f"{key}={getattr(self, key):.12e}" for key in
                          ("a0", "a1", "a2", "b0", "b1", "c0", "c1", "d0", "e0", "delay", "trap_step"))
        return f".model dco_fit dco_divided ({values} start={start:.9f} vhigh={vdd} cout={capacitance:.3e})"


@dataclass
class Logic:
    """The logic for d_cosim: the RTL, the model's own top module model_cosim, and its port order."""

    parameters: dict = field(default_factory=dict)
    wrapper: Path = None            # a further file that the top instantiates
    rtl: Path = ROOT / "rtl"
    top: str = ""                   # SystemVerilog of module model_cosim, written for the wrapper in use
    inputs: tuple = ()              # d_cosim input nodes, MSB first
    outputs: tuple = ()             # d_cosim output nodes, MSB first


@dataclass
class Noise:
    """Seeded multitone noise: tones with random phases, one a bin of a logarithmic grid."""

    fm_white: float = 0.0           # one-sided density of the DCO frequency, Hz^2/Hz
    fm_corner: float = 0.0          # 1/f corner of that density (the 1/f^3 corner of the phase noise), Hz
    edge_rms: float = 0.0           # white time noise on every detector edge, s
    tones: int = 160
    low: float = 2e3
    high: float = 49e6
    seed: int = 1
    fm_offset: float = 0.0          # constant added to the DCO frequency, Hz
    probes: tuple = ()              # (start s, stop s, frequency Hz, amplitude s) sines on every divided edge


@dataclass
class Run:
    name: str
    stop: float
    tdc_edges: list
    fit: DcoFit
    logic: Logic
    ref_delay: float = 0.0          # added to every reference rising edge
    temperature: tuple = ((0.0, 27.0),)   # (time, C) points
    noise: Noise = field(default_factory=Noise)
    max_step: float = 2e-9
    bridge_edge: float = 1e-12      # logic output edges; slower ones only add time points
    reset_release: float = 1e-9
    start_phase: float = 0.0        # DCO cycles already run at each divider release, 0 to 1
    hold_cycles: int = 0            # end this many reference cycles after the lock flag rises, 0 to run to stop

    @property
    def start(self):
        """Divided cycles at the release: the first divided edge comes 16 DCO cycles later."""
        return 0.5 + self.start_phase / N_DIV


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


# BUILD

def compile_models(run_dir):
    """OpenVAF builds of the model's Verilog-A modules, in the run folder."""
    for name in ("dco_divided", "tdc_phase"):
        target = Path(run_dir) / f"{name}.osdi"
        result = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise DeckError(f"openvaf failed on {name}.va: " + (result.stdout + result.stderr)[-2000:])


def compile_logic(run_dir, logic, name):
    if not logic.top:
        raise DeckError("the logic has no model_cosim top")
    top = Path(run_dir) / f"{name}_top.sv"
    top.write_text(logic.top)
    vvp = Path(run_dir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "model_cosim", "-o", str(vvp)]
    command += sorted(str(path) for path in Path(logic.rtl).glob("*.sv"))
    command += ([str(logic.wrapper)] if logic.wrapper else []) + [str(top)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DeckError("iverilog failed: " + (result.stdout + result.stderr)[-2000:])
    return vvp


# SOURCES

def clock_file(run, path):
    """clk_ctl rises half a reference cycle after each reference edge, rst_n rises once."""
    lines = ["0 0s 0s", f"{run.reset_release:.6e} 0s 1s"]
    for k in range(int(run.stop / PERIOD) + 1):
        rise = k * PERIOD + PERIOD / 2
        if rise > run.reset_release:
            lines += [f"{rise:.9e} 1s 1s", f"{rise + PERIOD / 2:.9e} 0s 1s"]
    Path(path).write_text("\n".join(lines) + "\n")


def temperature_pwl(points):
    if not points:
        raise DeckError("no temperature given")
    return " ".join(f"{t:.6e} {celsius / 100:.6f}" for t, celsius in points)


def tones(density, noise, scale, rng):
    """Amplitudes and phases of a multitone whose power in each bin is density * bin width."""
    edges = np.geomspace(noise.low, noise.high, noise.tones + 1)
    frequency = np.sqrt(edges[:-1] * edges[1:])
    amplitude = np.sqrt(2 * density(frequency) * np.diff(edges)) * scale
    phase = rng.uniform(0, 2 * np.pi, noise.tones)
    return frequency, amplitude, phase


def probe_terms(probes, scale):
    """One gated sine a probe, starting at its own zero crossing."""
    terms = []
    for start, stop, frequency, amplitude in probes:
        if not (0 <= start < stop and frequency > 0 and amplitude > 0):
            raise DeckError(f"probe {start}, {stop}, {frequency}, {amplitude} is not a tone in a window")
        terms.append(f"{amplitude * scale:.6e}*sin({2 * np.pi * frequency:.9e}*(time-{start:.9e}))"
                     f"*u(time-{start:.9e})*u({stop:.9e}-time)")
    return terms


def multitone(name, node, frequency, amplitude, phase, offset=0.0, extra=()):
    terms = []
    if frequency is not None:
        terms += [f"{a:.6e}*sin({2 * np.pi * f:.9e}*time+{p:.6f})" for f, a, p in zip(frequency, amplitude, phase)]
    terms += list(extra)
    if not terms:
        return f"V{name} {node} 0 {offset:.9e}"
    if offset:
        terms.insert(0, f"{offset:.9e}")
    return wrap([f"B{name}", node, "0", "V", "="] + " + ".join(terms).split(" "))


def noise_sources(noise):
    rng = np.random.default_rng(noise.seed)
    lines = []
    fm = (None, None, None)
    if noise.fm_white > 0:
        fm = tones(lambda f: noise.fm_white * (1 + noise.fm_corner / f), noise, 1e-6, rng)
    lines.append(multitone("fnoise", "fnoise", *fm, offset=noise.fm_offset * 1e-6))
    edge = (None, None, None)
    if noise.edge_rms > 0:
        white = 2 * noise.edge_rms ** 2 / F_REF
        edge = tones(lambda f: np.full_like(f, white), noise, 1e12, rng)
    lines.append(multitone("tnoise", "tnoise", *edge, extra=probe_terms(noise.probes, 1e12)))
    return "\n".join(lines)


# DECK

def tdc_line(run, vdd):
    edges = np.asarray(run.tdc_edges, dtype=float)
    if edges.shape != (10,) or np.any(np.diff(edges) <= 0):
        raise DeckError("the TDC model needs ten rising code edges")
    values = " ".join(f"e{k}={edge:.6e}" for k, edge in enumerate(edges))
    return (f".model tdc_fit tdc_phase ({values} delay={run.fit.delay:.6e} start={run.start:.9f} "
            f"ref_first={PERIOD + run.ref_delay:.9e} ref_period={PERIOD:.6e} vhigh={vdd})")


def transient(run, vdd):
    """The transient to run.stop, or to hold_cycles after the lock flag rises when that comes first."""
    command = f"tran 1n {run.stop:.6e} 0 {run.max_step:.4e}"
    if not run.hold_cycles:
        return command
    return "\n".join([
        f"stop when v(lock) > {vdd / 2:.4f}",
        command,
        "let t_rise = time[length(time) - 1]",
        f"if t_rise < {run.stop - 1e-9:.6e}",
        "  delete all",
        f"  let t_end = t_rise + {run.hold_cycles * PERIOD:.6e}",
        "  stop when time > $&t_end",
        "  resume",
        "end"])


def deck_text(run, vvp, clocks, vdd):
    logic = run.logic
    coarse_sum = " + ".join(f"{2 ** k}*v(coarse{k})" for k in range(6))
    fine_sum = " + ".join(f"{2 ** k}*v(fine{k})" for k in range(9))
    kp_sum = " + ".join(f"{2 ** k}*v(kp{k})" for k in range(8))
    ki_sum = " + ".join(f"{2 ** k}*v(ki{k})" for k in range(8))
    return f"""backbeat-tank loop model, {run.name}
.param vdd={vdd}
{run.fit.model_line(vdd, run.start)}
{tdc_line(run, vdd)}

* TEMPERATURE, 1 V FOR 100 C
Vtemp temp 0 PWL({temperature_pwl(run.temperature)})

* SEEDED NOISE, 1 V FOR 1 MHZ AND 1 V FOR 1 PS
{noise_sources(run.noise)}

* CODES, 1 V FOR 100 UNITS OR LSB
Bcoarse coarse 0 V = ({coarse_sum})/{vdd}/100
Bfine fine 0 V = ({fine_sum})/{vdd}/100
Bkp kp 0 V = ({kp_sum})/{vdd}/100
Bki ki 0 V = ({ki_sum})/{vdd}/100

* OSCILLATOR, DIVIDERS AND DETECTOR
Ndco coarse fine temp div_rst fnoise tnoise x release freq div dco_fit
{wrap(["Ntdc", "x", "release", "freq", "tnoise", "pfd_rst_n", "tdc_en"] + THERM_NODES + ["done", "up", "err", "pfd_hold", "pfd_held", "tdc_fit"])}

* LOGIC
aclock [d_clk_ctl d_rst_n] clock_source
.model clock_source d_source (input_file="{clocks}")
{wrap(["alogic_in", "["] + [n for n in logic.inputs if n not in ("clk_ctl", "rst_n")] + ["]", "["] + ["d_" + n for n in logic.inputs if n not in ("clk_ctl", "rst_n")] + ["]", "logic_in"])}
.model logic_in adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
{wrap(["alogic", "["] + ["d_" + n for n in logic.inputs] + ["]", "["] + ["d_" + n for n in logic.outputs] + ["]", "pll_logic"])}
.model pll_logic d_cosim (simulation="ivlng" sim_args=["{vvp}"] delay=50p)
{wrap(["alogic_out", "["] + ["d_" + n for n in logic.outputs] + ["]", "["] + list(logic.outputs) + ["]", "logic_out"])}
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise={run.bridge_edge:.3e} t_fall={run.bridge_edge:.3e})

* START
* The excess time and the release time have no DC path of their own.
.ic v(x)=0 v(release)=0
.options method=gear reltol=1e-4

.control
set num_threads=1
pre_osdi dco_divided.osdi
pre_osdi tdc_phase.osdi
save {' '.join(SAVES)}
{transient(run, vdd)}
rusage trantime tranpoints
set filetype=binary
write {run.name}.raw {' '.join(SAVES)}
.endc
.end
"""


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DeckError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:")[1], re.M)
    if len(names) != variables:
        raise DeckError(f"{path}: {len(names)} names for {variables} variables")
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if values.size != variables * points:
        raise DeckError(f"{path}: {values.size} values for {variables} x {points}")
    table = values.reshape(points, variables)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: table[:, k] for k, name in enumerate(names)}


def run_deck(run_dir, run, vdd):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not (run_dir / "tdc_phase.osdi").is_file():
        compile_models(run_dir)
    vvp = compile_logic(run_dir, run.logic, run.name)
    clocks = run_dir / f"{run.name}_clock.txt"
    clock_file(run, clocks)
    deck = run_dir / f"{run.name}.sp"
    deck.write_text(deck_text(run, vvp.name, clocks.name, vdd))
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        raise DeckError(f"ngspice failed on {deck.name}, see {log}")
    cpu = re.search(r"Transient analysis time = ([0-9.eE+-]+)", text)
    points = re.search(r"Transient timepoints = ([0-9]+)", text)
    if not cpu or not points:
        raise DeckError(f"no transient analysis time in {log}")
    wave = read_raw(run_dir / f"{run.name}.raw")
    missing = [name for name in ("time",) + SAVES if name not in wave]
    if missing:
        raise DeckError(f"{run.name}.raw lacks {missing}")
    return wave, float(cpu.group(1)), int(points.group(1))


# CYCLES

def cycles(wave, run):
    """Per reference edge: the word's phase error (s), excess time (s), lock, coarse and fine codes.

    Each value is the last time point between the edge and its capture, where the detector holds
    the sample of that edge and the codes have not yet moved.
    """
    time = wave["time"]
    count = int((min(run.stop, time[-1]) - PERIOD) / PERIOD)
    edges = PERIOD * np.arange(1, count + 1) + run.ref_delay
    captures = PERIOD * np.arange(1, count + 1) + PERIOD / 2
    index = np.searchsorted(time, captures, side="right") - 1
    valid = time[index] >= edges
    if not np.all(valid[1:]):
        raise DeckError("no time point between a reference edge and its capture")
    frequency = wave["freq"][index] * 1e9
    excess = wave["x"][index] * 1e-9 - (time[index] - edges) * (frequency - N_DIV * F_REF) / (N_DIV * F_REF)
    return {
        "edge": edges,
        "error": wave["err"][index] * 1e-12,
        "excess": excess,
        "lock": wave["lock"][index],
        "coarse": np.round(wave["coarse"][index] * 100, 3),
        "fine": np.round(wave["fine"][index] * 100, 3),
        "kp": np.round(wave["kp"][index] * 100, 3),
        "ki": np.round(wave["ki"][index] * 100, 3),
    }
