#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amplitude  # noqa: E402
import isf  # noqa: E402

TARGET_HZ = 3.2e9
OFFSET_HZ = 1e6
COIL_HENRY = 1.0e-9             # differential, before coil_scale
FINE_CODE = 256

# RUN LENGTHS IN CYCLES
PRE_CYCLES = 32
KICK_SPACING = 12
SETTLE_CYCLES = 6
BIAS_CYCLES = 8
STEPS_PER_CYCLE = 100

# KICKS
KICK_FRACTION = 0.01            # of qmax, small enough to stay linear
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12

# NOISE SWEEP
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_PER_DECADE = 10


class BenchError(RuntimeError):
    pass


# ENVIRONMENT

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_COIL_SCALE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    setup = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "coil_scale": float(os.environ["SIGNOFF_COIL_SCALE"]),
    }
    for key in ("header", "netlist"):
        if not setup[key].is_file():
            raise BenchError(f"no such file: {setup[key]}")
    setup["folder"].mkdir(parents=True, exist_ok=True)
    return setup


def ngspice(setup, name, deck):
    try:
        amplitude.ngspice(setup["folder"], name, deck)
    except amplitude.AmplitudeError as error:
        raise BenchError(str(error)) from None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# DECKS

def fixture(setup, title, units_on):
    lines = amplitude.fixture(setup["folder"], f"isf bench: {title}", setup["header"], setup["netlist"])
    lines += amplitude.dco_instance(amplitude.tail_levels(setup["tail_code"]), amplitude.coarse_levels(units_on),
                                    amplitude.fine_levels(FINE_CODE))
    return lines


def kick_source(kick_times, currents):
    points = ["0 0"]
    for centre, current in zip(kick_times, currents):
        start = centre - KICK_EDGE - KICK_FLAT / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return ["", "* CHARGE KICKS INTO OUTP, ALTERNATING IN SIGN", "Ikick 0 outp PWL(" + " ".join(points) + ")"]


def tran_deck(setup, title, units_on, stop, step, kicks=None):
    lines = fixture(setup, title, units_on)
    if kicks is not None:
        lines += kick_source(*kicks)
    lines += amplitude.start_lines(0.09)
    lines += [
        ".save v(outp) v(outn) i(vdd)",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "run",
        f"wrdata {title}.txt v(outp) v(outn) i(vdd)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_lines(vp, vn):
    return [
        "",
        "* TANK NODES HELD, NOISE SENSED AS i(outp) - i(outn)",
        f"Vholdp outp 0 dc {vp:.6f} ac 1",
        f"Vholdn outn 0 dc {vn:.6f}",
        "Hsensep sensep 0 Vholdp 1",
        "Hsensen sensen 0 Vholdn 1",
        "",
        "* KLU gives wrong .noise results, so these decks keep the sparse solver.",
        ".option sparse",
    ]


def noise_commands(index, name):
    return [
        f"noise v(sensep, sensen) vholdp dec {NOISE_PER_DECADE} {NOISE_START_HZ:.3e} {NOISE_STOP_HZ:.3e}",
        f"setplot noise{2 * index + 1}",
        f"wrdata {name}.txt onoise_spectrum",
    ]


def noise_deck(setup, units_on, points):
    lines = fixture(setup, "noise at the bias points of one cycle", units_on)
    lines += hold_lines(*points[0])
    lines.append(".control")
    for j, (vp, vn) in enumerate(points):
        lines += [f"alter vholdp dc = {vp:.6f}", f"alter vholdn dc = {vn:.6f}"]
        lines += noise_commands(j, f"noise{j}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def coil_deck(setup):
    lines = [
        "* isf bench: coil noise",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "Xcoil outp outn coil",
    ]
    lines += hold_lines(0.0, 0.0)
    lines += [".control"] + noise_commands(0, "coil") + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS OF A RUN

def read_table(setup, name, columns):
    path = setup["folder"] / f"{name}.txt"
    if not path.is_file():
        raise BenchError(f"{name}: ngspice wrote no results")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < columns:
        raise BenchError(f"{name}: results too short ({data.shape})")
    return data


def run_tran(setup, title, units_on, stop, step, kicks=None):
    ngspice(setup, title, tran_deck(setup, title, units_on, stop, step, kicks))
    data = read_table(setup, title, 6)
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    time, outp, outn, supply = data[keep, 0], data[keep, 1], data[keep, 3], data[keep, 5]
    crossings = isf.crossing_times(time, outp - outn)
    if crossings.size < 8:
        raise BenchError(f"{title}: the DCO does not oscillate ({crossings.size} crossings)")
    return time, outp, outn, supply, crossings


def noise_spectra(setup, units_on, points):
    ngspice(setup, "noise", noise_deck(setup, units_on, points))
    ngspice(setup, "coil", coil_deck(setup))
    coil = read_table(setup, "coil", 2)
    frequency = coil[:, 0]
    spectra = []
    for j in range(len(points)):
        data = read_table(setup, f"noise{j}", 2)
        if data.shape[0] != frequency.size or not np.allclose(data[:, 0], frequency):
            raise BenchError(f"noise{j}: frequencies differ from the coil run")
        spectra.append(data[:, 1] ** 2)
    return frequency, np.array(spectra), coil[:, 1] ** 2


def at_frequency(frequency, density, target):
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


# OPERATING POINT

def bias_points(time, outp, outn, crossings):
    phases = np.arange(isf.BINS) / isf.BINS
    vp, vn = np.zeros(isf.BINS), np.zeros(isf.BINS)
    for n in range(crossings.size - BIAS_CYCLES - 1, crossings.size - 1):
        at = crossings[n] + phases * (crossings[n + 1] - crossings[n])
        vp += np.interp(at, time, outp) / BIAS_CYCLES
        vn += np.interp(at, time, outn) / BIAS_CYCLES
    return list(zip(vp, vn))


def main():
    setup = environment()
    try:
        units_on, _ = amplitude.sequencer_band(setup["folder"], setup["header"], setup["netlist"])
        search = amplitude.search(setup["folder"], setup["header"], setup["netlist"], setup["vdd"], band=units_on)
    except amplitude.AmplitudeError as error:
        raise BenchError(f"band or amplitude search: {error}") from None
    amplitude.report(search, sys.stderr)
    setup["tail_code"] = search.code

    # SETTLED CYCLE
    guess = 1 / TARGET_HZ
    time, outp, outn, supply, crossings = run_tran(setup, "pre", units_on, PRE_CYCLES * guess,
                                                   guess / STEPS_PER_CYCLE)
    settled = crossings[-BIAS_CYCLES - 1:]
    period = isf.mean_period(settled)
    frequency = 1 / period
    window = (time >= settled[0]) & (time <= settled[-1])
    swing_peak = 0.5 * (np.max(outp[window]) - np.min(outp[window]))
    power = -setup["vdd"] * np.trapezoid(supply[window], time[window]) / (settled[-1] - settled[0])
    qmax = isf.qmax_single_ended(frequency, COIL_HENRY * setup["coil_scale"], swing_peak)

    # ISF FROM ONE KICKED RUN
    # The kicked run follows the settled run up to its end, so the kicks are placed from its
    # last crossing, each a 32nd of a cycle later in phase than the one before. Neighbouring
    # kicks have opposite signs, so the part of a step that keeps its sign leaves Gamma_dc.
    count = np.arange(isf.BINS)
    kick_times = crossings[-1] + period * (1 + KICK_SPACING * count + count / isf.BINS)
    charges = isf.alternating_charges(KICK_FRACTION * qmax, isf.BINS)
    currents = charges / (KICK_FLAT + KICK_EDGE)
    stop = kick_times[-1] + KICK_SPACING * period
    *_, kicked = run_tran(setup, "kicked", units_on, stop, period / STEPS_PER_CYCLE, (kick_times, currents))
    steps = isf.phase_steps(kicked, kick_times, SETTLE_CYCLES)
    x = isf.kick_phases(kick_times, kicked)
    grid, gamma = isf.resample_periodic(x, isf.isf_samples(steps, charges, qmax))

    # Charge into outp as it rises must advance the phase, whatever the waveform.
    if gamma[0] <= 0:
        raise BenchError(f"Gamma at the rising crossing is {gamma[0]:.3f}, so the kick or phase sign is reversed")

    # NOISE AT THE SAME PHASES
    points = bias_points(time, outp, outn, crossings)
    noise_frequency, spectra, coil = noise_spectra(setup, units_on, points)
    in2 = np.array([at_frequency(noise_frequency, spectrum, frequency) for spectrum in spectra])
    gamma_eff = isf.effective_isf(gamma, in2)
    devices = np.mean(spectra, axis=0) - coil
    corner_1f = isf.flicker_corner(noise_frequency, devices, np.mean(in2))

    # FIGURES
    pn_white = isf.phase_noise_dbc(gamma, in2, qmax, OFFSET_HZ)
    corner = isf.corner_1f3(corner_1f, isf.gamma_dc(gamma_eff), isf.gamma_rms(gamma_eff))
    pn_total = isf.total_phase_noise_dbc(pn_white, corner, OFFSET_HZ)

    table = np.column_stack((grid, gamma, gamma_eff, [p[0] for p in points], [p[1] for p in points], in2))
    np.savetxt(setup["folder"] / "isf.csv", table, delimiter=",", fmt="%.6e",
               header="x,gamma,gamma_eff,v_outp,v_outn,in2", comments="")
    np.savetxt(setup["folder"] / "spectra.csv", np.column_stack((noise_frequency, coil, spectra.T)),
               delimiter=",", fmt="%.6e")

    figures = {
        "pn_1mhz_dbc": pn_total,
        "pn_1mhz_white_dbc": pn_white,
        "gamma_dc_ratio": abs(isf.gamma_dc(gamma)) / isf.gamma_rms(gamma),
        "gamma_rms": isf.gamma_rms(gamma),
        "gamma_eff_rms": isf.gamma_rms(gamma_eff),
        "gamma_eff_dc_ratio": abs(isf.gamma_dc(gamma_eff)) / isf.gamma_rms(gamma_eff),
        "qmax_fc": qmax * 1e15,
        "corner_1f_khz": corner_1f / 1e3,
        "corner_1f3_khz": corner / 1e3,
        "f0_ghz": frequency / 1e9,
        "swing_v": swing_peak,
        "power_mw": power * 1e3,
        "coarse_units": units_on,
        "tail_code": search.code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"isf bench: {cpu_seconds():.0f} CPU seconds", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, isf.IsfInputError) as error:
        print(f"isf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
