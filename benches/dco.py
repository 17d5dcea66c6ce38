#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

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
    lines += [".save v(outp) v(outn) v(vdd) i(vdd)", ""]
    lines += control_lines(vdd).splitlines()
    return "\n".join(lines) + "\n"


def control_lines(vdd):
    ns = 1e-9
    vdd_value = f"{vdd:.4f}"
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
  echo "band $code fine0 $&flo fine511 $&fhi GHz, core $&pcore mW, swing $&swing V a side"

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
end
.endc
.end"""


FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_mhz", "fine_span_pct", "lsb_khz", "power_core_mw",
           "swing_mid_v", "swing_min_v", "band_mid")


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

    print(f"tail_code = {search.code}")
    print(f"search_band = {band}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    finished = amplitude.cpu_seconds()
    print(f"dco bench: {searched - start:.0f} CPU seconds in the amplitude search, "
          f"{finished - searched:.0f} in the bands", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except amplitude.AmplitudeError as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
