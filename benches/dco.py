#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplitude  # noqa: E402

BANDS = 64
F_START_HZ = 3.7e9              # first step estimate, above the top band at every corner
STEPS_PER_CYCLE = 50
LINE_OHMS = 1500                # output resistance of a kit buffer, 1.0 k low and 1.9 k high at typical

# WINDOWS IN EACH BAND
# The swing and the frequency settle with a time constant of about 1.5 ns after the start and
# after the fine step, so each window reads up to 0.6 MHz low. Every row of this bench has tens
# of MHz of margin. A window holds three cycles and may wait up to a cycle for its first edge.
FINE0_START_NS = 1.0
FINE_SETTLE_NS = 0.8
PERIOD_MARGIN = 1.05            # fine code 0 runs a few percent below the last band's fine code 511
EDGE_PS = 50

# START-UP FROM REST
STARTUP_BANDS = (0, 32, 63)
STARTUP_TAIL = 15               # the band search runs at the full tail, so the DCO starts there
STARTUP_FINE = 256
STARTUP_COIL_VOLTS = 1e-3
STARTUP_CYCLES = 300
GROWTH_SKIP_HALF_CYCLES = 1     # the release from the operating point
GROWTH_TOP_V = 0.2              # differential peak where the fit of the small-signal growth ends
GROWTH_MIN_PEAKS = 2

# TAIL HEADROOM
# Drain currents of the mirror diode, the fixed tail and the four unit switches, each unit's
# current passing through its switch.
TAIL_CURRENTS = ["@n.xdco.xcore.xmd.nsg13_lv_nmos[ids]", "@n.xdco.xcore.xmt.nsg13_lv_nmos[ids]"] + [
    f"@n.xdco.xcore.xsa{bit}.nsg13_lv_nmos[ids]" for bit in range(4)]
TAIL_FIXED_RATIO = 16           # fixed tail over the mirror diode
TAIL_UNIT_RATIO = 3             # one switched unit over the mirror diode


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise amplitude.AmplitudeError("missing environment: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))


def band_deck(folder, header, netlist, tail_code, vdd):
    lines = amplitude.fixture(folder, f"dco tuning range over every coarse band, tail code {tail_code}",
                              header, netlist)

    lines += ["", "* COARSE CODE",
              "* Band n has c0 .. c(n-1) high. Each line is held through the kit buffer's output resistance,",
              "* and the control loop raises one line before each band."]
    for k in range(amplitude.COARSE_UNITS):
        lines += [f"Vc{k} cs{k} 0 dc 0", f"Rc{k} cs{k} c{k} {LINE_OHMS}"]

    names = [f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)]
    lines += ["", "* FINE CODE",
              "* Every line follows one driver, so the code steps from 0 to 511 in each run, and each line",
              "* has the output resistance of its own kit buffer. The control loop moves the step to suit",
              "* the frequency of each band."]
    lines += ["Vfine fs 0 pwl(0 0 3n 0 3.05n {vdd})", "Rfine fs fi 50", "Xbfine fd fi vaux 0 sg13g2_buf_8"]
    for name in names:
        lines += [f"R{name} fd {name} {LINE_OHMS}"]

    lines += amplitude.dco_instance(amplitude.tail_levels(tail_code),
                                    [f"c{k}" for k in range(amplitude.COARSE_UNITS)], names)
    lines += amplitude.start_lines(0.085)
    lines += [".save v(outp) v(outn) v(vdd) i(vdd) v(xdco.xcore.tail) " + " ".join(TAIL_CURRENTS), ""]
    lines += control_lines(vdd, tail_code).splitlines()
    return "\n".join(lines) + "\n"


def control_lines(vdd, tail_code):
    ns = 1e-9
    vdd_value = f"{vdd:.4f}"
    mirrored = TAIL_FIXED_RATIO + TAIL_UNIT_RATIO * tail_code
    delivered = " + ".join(TAIL_CURRENTS[1:])
    return f"""
.control
* PERSISTENT RESULTS
set code = 0
set failures = 0
set f_est = {F_START_HZ:.4e}
set f_low = 100
set f_high = 0
set overlap_min = 1e6
set span_min = 100
set mid_err = 100
set lsb = 0
set power = 0
set swing_mid = 0
set swing_min = 10
set share_min = 10
set tail_min = 10
set prev_lo = 0
set prev_hi = 0
set vdd = {vdd_value}

* BANDS
repeat {BANDS}
  if $code gt 0
    let line = $code - 1
    set line = "$&line"
    alter vc$line dc = $vdd
  end

  let tmax = 1/({STEPS_PER_CYCLE}*$f_est)
  set tmax = "$&tmax"
  let window = 4*{PERIOD_MARGIN}/$f_est
  let t_switch = {FINE0_START_NS * ns:.4e} + window
  let t_edge = t_switch + {EDGE_PS * 1e-12:.4e}
  let t_fine = t_switch + {FINE_SETTLE_NS * ns:.4e}
  let t_stop = t_fine + window
  set t_switch = "$&t_switch"
  set t_edge = "$&t_edge"
  set t_fine = "$&t_fine"
  set t_stop = "$&t_stop"
  alter @vfine[pwl] = [ 0 0 $t_switch 0 $t_edge $vdd ]
  tran $tmax $t_stop 0 $tmax
  let vd = v(outp) - v(outn)

* FREQUENCY, FINE CODE 0 THEN 511
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when vd=0 rise=1 td={FINE0_START_NS * ns:.4e}
  meas tran tb when vd=0 rise=4 td={FINE0_START_NS * ns:.4e}
  meas tran tc when vd=0 rise=1 td=$t_fine
  meas tran td when vd=0 rise=4 td=$t_fine
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0 or tb gt $t_switch
    let nf = $failures + 1
    set failures = "$&nf"
  end
  let flo = 3/(tb - ta)/1e9
  let fhi = 3/(td - tc)/1e9
  meas tran idd avg i(vdd) from={FINE0_START_NS * ns:.4e} to=$t_switch
  meas tran top max v(outp) from={FINE0_START_NS * ns:.4e} to=$t_switch
  meas tran bottom min v(outp) from={FINE0_START_NS * ns:.4e} to=$t_switch
  let pcore = -idd*$vdd*1e3
  let swing = (top - bottom)/2

* TAIL HEADROOM
  let delivered = {delivered}
  meas tran tail_low min v(xdco.xcore.tail) from={FINE0_START_NS * ns:.4e} to=$t_switch
  meas tran tail_avg avg delivered from={FINE0_START_NS * ns:.4e} to=$t_switch
  meas tran mirror_avg avg {TAIL_CURRENTS[0]} from={FINE0_START_NS * ns:.4e} to=$t_switch
  let share = tail_avg/({mirrored}*mirror_avg)
  echo "band $code fine0 $&flo fine511 $&fhi GHz, core $&pcore mW, swing $&swing V a side, tail $&share of its mirror, least tail $&tail_low V"

* RUNNING FIGURES
  if flo lt $f_low
    set f_low = "$&flo"
  end
  if fhi gt $f_high
    set f_high = "$&fhi"
  end
  if swing lt $swing_min
    set swing_min = "$&swing"
  end
  if share lt $share_min
    set share_min = "$&share"
  end
  if tail_low lt $tail_min
    set tail_min = "$&tail_low"
  end
  let span = 200*(fhi - flo)/(fhi + flo)
  if span lt $span_min
    set span_min = "$&span"
  end
  let err = abs((fhi + flo)/2 - 3.2)
  if err lt $mid_err
    set mid_err = "$&err"
    let lsb = (fhi - flo)*1e6/511
    set lsb = "$&lsb"
    set power = "$&pcore"
    set swing_mid = "$&swing"
    set band_mid = "$code"
  end
  if $code gt 0
    let top = fhi
    if $prev_hi lt fhi
      let top = $prev_hi
    end
    let bottom = flo
    if $prev_lo gt flo
      let bottom = $prev_lo
    end
    let overlap = (top - bottom)*1e3
    if overlap lt $overlap_min
      set overlap_min = "$&overlap"
    end
  end
  set prev_lo = "$&flo"
  set prev_hi = "$&fhi"
  let f_est = fhi*1e9
  set f_est = "$&f_est"

  let next = $code + 1
  set code = "$&next"
  destroy all
end

* FIGURES
if $failures gt 0
  echo "dco: $failures bands without a full measurement"
else
  echo "result f_low_ghz = $f_low"
  echo "result f_high_ghz = $f_high"
  echo "result overlap_min_mhz = $overlap_min"
  echo "result fine_span_pct = $span_min"
  echo "result lsb_khz = $lsb"
  echo "result power_core_mw = $power"
  echo "result swing_mid_v = $swing_mid"
  echo "result swing_min_v = $swing_min"
  echo "result band_mid = $band_mid"
  echo "result tail_share_min = $share_min"
  echo "result tail_v_min = $tail_min"
end
.endc
.end"""


FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_mhz", "fine_span_pct", "lsb_khz", "power_core_mw",
           "swing_mid_v", "swing_min_v", "band_mid", "tail_share_min", "tail_v_min")


def read_results(text):
    """Band lines and figures from the log of the band deck; a missing or failed band raises."""
    bands = re.findall(r"^band \d+ fine0 \S+ fine511 \S+ GHz.*$", text, re.M)
    if len(bands) != BANDS:
        raise amplitude.AmplitudeError(f"{len(bands)} of {BANDS} bands ran")
    failed = re.search(r"^dco: (\d+) bands without a full measurement", text, re.M)
    if failed:
        raise amplitude.AmplitudeError(f"{failed.group(1)} bands without a full measurement")
    results = "\n".join(line[len("result "):] for line in text.splitlines() if line.startswith("result "))
    return bands, amplitude.figures(results, FIGURES)


# START-UP

def band_frequency(band, probe_units, probe_hz):
    """Frequency of a band at the probes' tail and fine code, with 1/f^2 linear in the units."""
    (units_a, units_b), (f_a, f_b) = probe_units, probe_hz
    if units_a == units_b or not (f_a > 0 and f_b > 0):
        raise amplitude.AmplitudeError(f"band probes unusable: {probe_units} units at {probe_hz} Hz")
    inverse = f_a ** -2 + (band - units_a) * (f_b ** -2 - f_a ** -2) / (units_b - units_a)
    if not inverse > 0:
        raise amplitude.AmplitudeError(f"band {band} lies outside the probes' fit")
    return inverse ** -0.5


def operating_point_deck(folder, header, netlist):
    lines = amplitude.fixture(folder, "dco operating point at rest, tail code 15", header, netlist)
    lines += amplitude.dco_instance(amplitude.tail_levels(STARTUP_TAIL), amplitude.coarse_levels(STARTUP_BANDS[0]),
                                    amplitude.fine_levels(STARTUP_FINE))
    lines += ["", ".control", "op",
              "let common = (v(outp) + v(outn))/2",
              "echo \"common_mode_v = $&common\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(folder, header, netlist, band, frequency, common_mode, vdd):
    """The DCO with every block beside it as in the chip, held at rest with 1 mV on the coil for
    the operating point, then released until swing_high rises or STARTUP_CYCLES have passed."""
    step = 1 / (STEPS_PER_CYCLE * frequency)
    stop = (STARTUP_CYCLES + 10) / frequency
    half = STARTUP_COIL_VOLTS / 2
    lines = amplitude.fixture(folder, f"dco start-up from rest, band {band}, tail code {STARTUP_TAIL}",
                              header, netlist)
    lines += amplitude.dco_instance(amplitude.tail_levels(STARTUP_TAIL), amplitude.coarse_levels(band),
                                    amplitude.fine_levels(STARTUP_FINE))
    lines += ["", "* START",
              "* Holding 1 mV over the coil for the operating point also sets 0.5 mA in its series",
              "* resistance, which rings at about 10 mV differential once released.",
              f".ic v(outp)={common_mode + half:.6f} v(outn)={common_mode - half:.6f}",
              ".option method=trap klu",
              ".save v(outp) v(outn) v(swing_high)",
              "", ".control",
              f"stop when v(swing_high) > {vdd / 2:.4f}",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "let vd = v(outp) - v(outn)",
              "set wr_singlescale",
              "option numdgt=9",
              f"wrdata startup_band{band}.txt vd v(swing_high)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    if not Path(path).is_file():
        raise amplitude.AmplitudeError(f"ngspice wrote no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise amplitude.AmplitudeError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 100:
        raise amplitude.AmplitudeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return [data[keep, k] for k in range(count)]


def rising_crossings(time, wave):
    """Indices of the first sample at or above zero after each rising zero crossing."""
    time, wave = checked_wave(time, wave)
    return np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0] + 1


def checked_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise amplitude.AmplitudeError("time and wave must be vectors of one length")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise amplitude.AmplitudeError("wave must be finite on increasing time")
    return time, wave


def half_cycle_peaks(time, wave):
    """Largest |wave| between each pair of neighbouring zero crossings, rising or falling."""
    time, wave = checked_wave(time, wave)
    crossings = np.nonzero(np.signbit(wave[:-1]) != np.signbit(wave[1:]))[0] + 1
    return np.array([np.abs(wave[a:b]).max() for a, b in zip(crossings[:-1], crossings[1:])])


def growth_per_cycle(peaks, skip=GROWTH_SKIP_HALF_CYCLES, top=GROWTH_TOP_V):
    """Relative growth of the envelope per cycle, from a fit of log peak over the half-cycles
    after skip and below top, so that only the small-signal start is fitted."""
    peaks = np.asarray(peaks, dtype=float)[skip:]
    above = np.nonzero(peaks >= top)[0]
    if above.size:
        peaks = peaks[:above[0]]
    if peaks.size < GROWTH_MIN_PEAKS or not np.all(peaks > 0):
        raise amplitude.AmplitudeError(f"only {peaks.size} small-signal half-cycles to fit the growth")
    slope = np.polyfit(np.arange(peaks.size), np.log(peaks), 1)[0]
    return math.expm1(2 * slope)


def rise_cycles(time, wave, detector, vdd):
    """Rising zero crossings of wave before detector first rises through vdd/2, or None if it
    never does."""
    time = np.asarray(time, dtype=float)
    detector = np.asarray(detector, dtype=float)
    if detector.shape != time.shape or not np.all(np.isfinite(detector)):
        raise amplitude.AmplitudeError("detector and time must be finite vectors of one length")
    if detector[0] > vdd / 2:
        raise amplitude.AmplitudeError("swing_high is high at rest")
    up = np.nonzero((detector[:-1] <= vdd / 2) & (detector[1:] > vdd / 2))[0]
    if not up.size:
        return None
    k = up[0]
    rise = time[k] + (vdd / 2 - detector[k]) * (time[k + 1] - time[k]) / (detector[k + 1] - detector[k])
    return int(np.count_nonzero(time[rising_crossings(time, wave)] < rise))


def startup(folder, header, netlist, vdd, probe_units, probe_hz):
    """Cycles to swing_high and small-signal growth per cycle in each start-up band."""
    text = amplitude.ngspice(folder, "startup_op", operating_point_deck(folder, header, netlist))
    common_mode = amplitude.figures(text, ["common_mode_v"])["common_mode_v"]
    results = {}
    for band in STARTUP_BANDS:
        frequency = band_frequency(band, probe_units, probe_hz)
        amplitude.ngspice(folder, f"startup_band{band}",
                          startup_deck(folder, header, netlist, band, frequency, common_mode, vdd))
        time, wave, detector = read_columns(Path(folder) / f"startup_band{band}.txt", 3)
        results[band] = (rise_cycles(time, wave, detector, vdd), growth_per_cycle(half_cycle_peaks(time, wave)),
                         frequency)
    return common_mode, results


def main():
    start = amplitude.cpu_seconds()
    folder, header, netlist, vdd = environment()
    band, probes = amplitude.sequencer_band(folder, header, netlist)
    print(f"band probes: {probes[0] / 1e9:.4f} and {probes[1] / 1e9:.4f} GHz, band {band}", file=sys.stderr)
    search = amplitude.search(folder, header, netlist, vdd, band=band)
    amplitude.report(search, sys.stderr)
    searched = amplitude.cpu_seconds()

    text = amplitude.ngspice(folder, "bands", band_deck(folder, header, netlist, search.code, vdd))
    bands, values = read_results(text)
    print("\n".join(bands), file=sys.stderr)

    swept = amplitude.cpu_seconds()

    common_mode, started = startup(folder, header, netlist, vdd, amplitude.PROBE_UNITS, probes)
    print(f"start-up: common mode {common_mode:.4f} V at rest", file=sys.stderr)
    for number, (cycles, growth, frequency) in started.items():
        reached = f"swing_high after {cycles} cycles" if cycles is not None else "swing_high never rose"
        print(f"start-up band {number} ({frequency / 1e9:.3f} GHz): {100 * growth:+.2f}% a cycle, {reached}",
              file=sys.stderr)
    finished = amplitude.cpu_seconds()

    print(f"tail_code = {search.code}")
    print(f"search_band = {band}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    for number, (cycles, growth, _) in started.items():
        print(f"startup_growth_band{number}_pct = {100 * growth:.4g}")
        print(f"startup_cycles_band{number} = {cycles if cycles is not None else -1}")
    print(f"startup_ok = {int(all(cycles is not None and cycles <= STARTUP_CYCLES for cycles, _, _ in started.values()))}")
    print(f"dco bench: {searched - start:.0f} CPU seconds in the amplitude search, "
          f"{swept - searched:.0f} in the bands, {finished - swept:.0f} in the start-up runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except amplitude.AmplitudeError as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
