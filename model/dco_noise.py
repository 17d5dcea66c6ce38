import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import isf  # noqa: E402
import isf_bench  # noqa: E402

# KICK SETS
# The isf bench kicks 32 phases. The model kicks 16, which halves the kicked run; the spacing
# and settling stay, since shorter ones move the 1/f^3 corner by tens of percent.
FULL = {"kicks": 32, "spacing": 12, "settle": 6}
LIGHT = {"kicks": 16, "spacing": 12, "settle": 6}

# NOISE SWEEPS
# The flicker corner reads the lowest decade and the phase noise reads the density at f0, so the
# model sweeps only those, 14 points where the isf bench sweeps 71.
LOW_DECADE = (1e3, 1e4, 10)             # start, stop, points a decade
NEAR_F0 = (0.995, 1.0, 1.005)           # of f0


class DcoNoiseError(RuntimeError):
    pass


@dataclass
class PhaseNoise:
    pn_white_dbc: float             # white part at 1 MHz
    corner_1f3: float               # Hz
    f0: float                       # Hz
    gamma_rms: float
    gamma_dc_ratio: float           # |Gamma_eff,dc| / Gamma_eff,rms
    swing: float                    # V peak a side
    cpu: float = 0.0

    @property
    def pn_total_dbc(self):
        return isf.total_phase_noise_dbc(self.pn_white_dbc, self.corner_1f3, isf_bench.OFFSET_HZ)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sweeps(f0):
    low, high, per_decade = LOW_DECADE
    return [f"dec {per_decade} {low:.3e} {high:.3e}",
            f"lin {len(NEAR_F0)} {NEAR_F0[0] * f0:.6e} {NEAR_F0[-1] * f0:.6e}"]


def noise_commands(name, first_plot, f0):
    """Both sweeps of one noise deck point; each noise analysis makes a spectrum and an integral plot."""
    lines = []
    for k, sweep in enumerate(sweeps(f0)):
        lines += [f"noise v(sensep, sensen) vholdp {sweep}", f"setplot noise{first_plot + 2 * k}",
                  f"wrdata {name}_{k}.txt onoise_spectrum"]
    return lines


def read_spectrum(folder, name):
    parts = []
    for k in range(len(sweeps(1.0))):
        path = Path(folder) / f"{name}_{k}.txt"
        if not path.is_file():
            raise DcoNoiseError(f"{name}: ngspice wrote no {path.name}")
        parts.append(np.loadtxt(path, ndmin=2)[:, :2])
    data = np.vstack(parts)
    expected = LOW_DECADE[2] + 1 + len(NEAR_F0)
    if data.shape[0] != expected or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise DcoNoiseError(f"{name}: {data.shape[0]} rising finite points where {expected} were asked for")
    return data[:, 0], data[:, 1] ** 2


def noise_spectra(setup, units_on, points, f0):
    """Noise current of the tank nodes held at each bias point, and of the coil alone, A^2/Hz."""
    lines = isf_bench.fixture(setup, "noise at the bias points of one cycle", units_on)
    lines += isf_bench.hold_lines(*points[0])
    lines += [".option noopiter"]
    lines.append(".control")
    for j, (vp, vn) in enumerate(points):
        lines += [f"alter vholdp dc = {vp:.6f}", f"alter vholdn dc = {vn:.6f}"]
        lines += noise_commands(f"noise{j}", 1 + 4 * j, f0)
    lines += ["quit", ".endc", ".end"]
    isf_bench.ngspice(setup, "noise", "\n".join(lines) + "\n")

    lines = ["* dco noise: coil", f".include {setup['header']}", f".include {setup['netlist']}", "Xcoil outp outn coil"]
    lines += isf_bench.hold_lines(0.0, 0.0)
    lines += [".control"] + noise_commands("coil", 1, f0) + ["quit", ".endc", ".end"]
    isf_bench.ngspice(setup, "coil", "\n".join(lines) + "\n")

    frequency, coil = read_spectrum(setup["folder"], "coil")
    spectra = []
    for j in range(len(points)):
        own, density = read_spectrum(setup["folder"], f"noise{j}")
        if not np.allclose(own, frequency):
            raise DcoNoiseError(f"noise{j}: frequencies differ from the coil run")
        spectra.append(density)
    return frequency, np.array(spectra), coil


def kick_plan(crossings, period, kicks, spacing):
    """Kick times after the settled run, each a kicks-th of a cycle later in phase than the last,
    and their charges in units of the kick charge, alternating in sign."""
    if kicks < 4 or kicks % 2:
        raise DcoNoiseError(f"the kick count must be even and at least 4, got {kicks}")
    if spacing < 4:
        raise DcoNoiseError(f"kicks {spacing} cycles apart leave too few settled crossings")
    count = np.arange(kicks)
    times = crossings[-1] + period * (1 + spacing * count + count / kicks)
    return times, isf.alternating_charges(1.0, kicks)


def phase_noise(setup, units_on, kicks=LIGHT["kicks"], spacing=LIGHT["spacing"], settle=LIGHT["settle"]):
    """White phase noise at 1 MHz and the 1/f^3 corner of the DCO at one band and fine code 256.

    setup holds header, netlist, folder, vdd, coil_scale and tail_code, as the isf bench's own.
    The runs are those of the isf bench with the band and tail code given, and a kick set of
    its own.
    """
    start = cpu_seconds()
    guess = 1 / isf_bench.TARGET_HZ

    # SETTLED CYCLE
    time, outp, outn, supply, crossings = isf_bench.run_tran(
        setup, "pre", units_on, isf_bench.PRE_CYCLES * guess, guess / isf_bench.STEPS_PER_CYCLE)
    settled = crossings[-isf_bench.BIAS_CYCLES - 1:]
    period = isf.mean_period(settled)
    window = (time >= settled[0]) & (time <= settled[-1])
    swing = 0.5 * (np.max(outp[window]) - np.min(outp[window]))
    qmax = isf.qmax_single_ended(1 / period, isf_bench.COIL_HENRY * setup["coil_scale"], swing)

    # KICKED RUN
    kick_times, signs = kick_plan(crossings, period, kicks, spacing)
    charges = signs * isf_bench.KICK_FRACTION * qmax
    currents = charges / (isf_bench.KICK_FLAT + isf_bench.KICK_EDGE)
    stop = kick_times[-1] + spacing * period
    *_, kicked = isf_bench.run_tran(setup, "kicked", units_on, stop, period / isf_bench.STEPS_PER_CYCLE,
                                    (kick_times, currents))
    steps = isf.phase_steps(kicked, kick_times, settle)
    x = isf.kick_phases(kick_times, kicked)
    _, gamma = isf.resample_periodic(x, isf.isf_samples(steps, charges, qmax))
    if gamma[0] <= 0:
        raise DcoNoiseError(f"Gamma at the rising crossing is {gamma[0]:.3f}, so the kick or phase sign is reversed")

    # NOISE AT THE BIAS POINTS
    points = isf_bench.bias_points(time, outp, outn, crossings)
    frequency, spectra, coil = noise_spectra(setup, units_on, points, 1 / period)
    in2 = np.array([isf_bench.at_frequency(frequency, spectrum, 1 / period) for spectrum in spectra])
    gamma_eff = isf.effective_isf(gamma, in2)
    corner_1f = isf.flicker_corner(frequency, np.mean(spectra, axis=0) - coil, np.mean(in2))
    white = isf.phase_noise_dbc(gamma, in2, qmax, isf_bench.OFFSET_HZ)
    ratio = abs(isf.gamma_dc(gamma_eff)) / isf.gamma_rms(gamma_eff)
    corner = isf.corner_1f3(corner_1f, isf.gamma_dc(gamma_eff), isf.gamma_rms(gamma_eff))
    return PhaseNoise(pn_white_dbc=white, corner_1f3=corner, f0=1 / period, gamma_rms=isf.gamma_rms(gamma),
                      gamma_dc_ratio=ratio, swing=swing, cpu=cpu_seconds() - start)
