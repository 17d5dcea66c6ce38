#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import isf  # noqa: E402

TARGET_HZ = 3.2e9
OFFSET_HZ = 1e6
COIL_HENRY = 1.0e-9             # differential, before coil_scale
COARSE_UNITS = 63
FINE_THERMOMETER_ON = 8         # mid fine code 256: MSB nibble 8, binary LSBs 0
LOAD_FARAD = 10e-15             # divider and output buffer inputs, each side

# RUN LENGTHS IN CYCLES
BAND_LOW, BAND_HIGH = 16, 48
BAND_CYCLES = 40
PRE_CYCLES = 48
KICK_SPACING = 12
SETTLE_CYCLES = 6
BIAS_CYCLES = 8
BAND_STEPS_PER_CYCLE = 50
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
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    setup = {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "assembly": Path("circuits/dco.sp").resolve(),
        "cells": pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "spiceinit": pdk / "libs.tech/ngspice/.spiceinit",
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "coil_scale": float(os.environ["SIGNOFF_COIL_SCALE"]),
    }
    for key in ("header", "netlist", "assembly", "cells"):
        if not setup[key].is_file():
            raise BenchError(f"no such file: {setup[key]}")
    setup["folder"].mkdir(parents=True, exist_ok=True)

    init = setup["folder"] / ".spiceinit"
    if not init.is_file():
        if not setup["spiceinit"].is_file():
            raise BenchError(f"no such file: {setup['spiceinit']}")
        init.write_text(setup["spiceinit"].read_text() + "\nset num_threads=1\n")
    elif "num_threads" not in init.read_text():
        init.write_text(init.read_text() + "\nset num_threads=1\n")
    return setup


def ngspice(setup, name, deck):
    path = setup["folder"] / f"{name}.sp"
    path.write_text(deck)
    log = setup["folder"] / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=setup["folder"], stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "aborted" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {name} (exit {result.returncode}): " + " | ".join(errors[:5]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# DECKS

def fixture(setup, title, units_on):
    coarse = ["high" if k < units_on else "low" for k in range(COARSE_UNITS)]
    fine = ["low"] * 5 + ["high" if k < FINE_THERMOMETER_ON else "low" for k in range(15)]
    return [
        f"* isf bench: {title}",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {setup['assembly']}",
        f".include {setup['cells']}",
        "",
        "* SUPPLIES",
        "* The DCO alone is on vdd, so its supply current is the core power.",
        "Vdd vdd 0 {vdd}",
        "Vaux vaux 0 {vdd}",
        "",
        "* ENABLE AND BIAS",
        "Xben en vaux vaux 0 sg13g2_buf_1",
        "Xbias vaux 0 en itail icml ibuf_div ibuf_out bias",
        "XMcml icml icml 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ bias diode of cml_div2",
        "XMdiv ibuf_div ibuf_div 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ bias diode of the divider-path cml2cmos",
        "XMout ibuf_out ibuf_out 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ bias diode of the output cml2cmos",
        "",
        "* STATIC CODES",
        "* Every line at one level shares a kit buffer, since no code moves during the run.",
        "Xbhigh high vaux vaux 0 sg13g2_buf_1",
        "Xblow low 0 vaux 0 sg13g2_buf_1",
        "",
        "* DCO AND ITS LOAD",
        "Xdco vdd 0 outp outn itail en " + " ".join(coarse + fine) + " dco",
        f"Cloadp outp 0 {LOAD_FARAD:.3e}   $ estimate of the cml_div2 and cml2cmos inputs",
        f"Cloadn outn 0 {LOAD_FARAD:.3e}   $ estimate of the cml_div2 and cml2cmos inputs",
    ]


def kick_source(kick_times, current):
    points = ["0 0"]
    for centre in kick_times:
        start = centre - KICK_EDGE - KICK_FLAT / 2
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return ["", "* CHARGE KICKS INTO OUTP", "Ikick 0 outp PWL(" + " ".join(points) + ")"]


def tran_deck(setup, title, units_on, stop, step, kicks=None):
    lines = fixture(setup, title, units_on)
    if kicks is not None:
        lines += kick_source(*kicks)
    middle = 0.567 * setup["vdd"]
    lines += [
        "",
        "* START",
        "* 0.09 V across the coil at the operating point puts about the peak cycle current in it,",
        "* so the oscillation starts near its final amplitude.",
        f".ic v(outp)={middle + 0.045:.4f} v(outn)={middle - 0.045:.4f}",
        ".option method=trap klu",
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

def choose_band(setup):
    period = 1 / TARGET_HZ
    frequencies = []
    for units_on in (BAND_LOW, BAND_HIGH):
        *_, crossings = run_tran(setup, f"band{units_on}", units_on, BAND_CYCLES * period,
                                 period / BAND_STEPS_PER_CYCLE)
        frequencies.append(1 / isf.mean_period(crossings[crossings.size // 2:]))

    # 1/f^2 grows linearly with the switched capacitance
    slope = (frequencies[1] ** -2 - frequencies[0] ** -2) / (BAND_HIGH - BAND_LOW)
    if slope <= 0:
        raise BenchError("the coarse bank does not lower the frequency")
    units_on = BAND_LOW + (TARGET_HZ ** -2 - frequencies[0] ** -2) / slope
    return int(np.clip(np.round(units_on), 0, COARSE_UNITS))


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
    units_on = choose_band(setup)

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
    # last crossing, each a 32nd of a cycle later in phase than the one before.
    count = np.arange(isf.BINS)
    kick_times = crossings[-1] + period * (1 + KICK_SPACING * count + count / isf.BINS)
    charge = KICK_FRACTION * qmax
    current = charge / (KICK_FLAT + KICK_EDGE)
    stop = kick_times[-1] + KICK_SPACING * period
    *_, kicked = run_tran(setup, "kicked", units_on, stop, period / STEPS_PER_CYCLE, (kick_times, current))
    steps = isf.phase_steps(kicked, kick_times, SETTLE_CYCLES)
    x = isf.kick_phases(kick_times, kicked)
    grid, gamma = isf.resample_periodic(x, isf.isf_samples(steps, charge, qmax))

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
    pn = isf.phase_noise_dbc(gamma, in2, qmax, OFFSET_HZ)
    corner = isf.corner_1f3(corner_1f, isf.gamma_dc(gamma_eff), isf.gamma_rms(gamma_eff))
    pn_total = pn + 10 * np.log10(1 + corner / OFFSET_HZ)

    table = np.column_stack((grid, gamma, gamma_eff, [p[0] for p in points], [p[1] for p in points], in2))
    np.savetxt(setup["folder"] / "isf.csv", table, delimiter=",", fmt="%.6e",
               header="x,gamma,gamma_eff,v_outp,v_outn,in2", comments="")
    np.savetxt(setup["folder"] / "spectra.csv", np.column_stack((noise_frequency, coil, spectra.T)),
               delimiter=",", fmt="%.6e")

    figures = {
        "pn_1mhz_dbc": pn,
        "pn_1mhz_total_dbc": pn_total,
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
