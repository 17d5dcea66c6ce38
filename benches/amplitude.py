#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ASSEMBLY = ROOT / "circuits" / "dco.sp"
DETECTOR = ROOT / "circuits" / "swing_det.sp"

COARSE_UNITS = 63
TAIL_BITS = 4
SEARCH_COARSE = 32              # mid band, where a bench searches when no band is given
SEARCH_FINE = 256
BAND_SEARCH_TAIL = 15           # the sequencer's band search runs at the full tail
PROBE_UNITS = (16, 48)
PROBE_CYCLES = 40
PROBE_SKIP_CYCLES = 18          # start-up before the frequency window, in nominal cycles
PROBE_WINDOW_CYCLES = 16
TRIAL_CYCLES = 32               # about 10 ns: swing settled by 3 ns, detector decided 2.5 ns later
STEPS_PER_CYCLE = 50
NOMINAL_HZ = 3.2e9
WINDOW_CYCLES = 6               # swing and current over the last cycles of a trial


class AmplitudeError(RuntimeError):
    pass


@dataclass
class Trial:
    code: int
    high: bool
    swing_v: float              # peak swing of outp about its mean
    current_ma: float           # DCO supply current
    decided_ns: float           # last crossing of swing_high, negative if it never moved
    level: float                # swing_high at the end, as a share of vdd


@dataclass
class Search:
    code: int
    trials: list = field(default_factory=list)
    band: int = 0
    cpu: float = 0.0            # CPU seconds of the trials


# DECK PIECES

KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_8")


def includes(folder, header, netlist):
    header, netlist = Path(header), Path(netlist)
    for path in (header, netlist, ASSEMBLY, DETECTOR):
        if not path.is_file():
            raise AmplitudeError(f"no such file: {path}")
    defined = netlist.read_text(errors="replace")
    lines = [f".include {header.resolve()}", f".include {netlist.resolve()}", f".include {ASSEMBLY}"]
    if not re.search(r"^\.subckt\s+swing_det\s", defined, re.M | re.I):
        lines.append(f".include {DETECTOR}")
    try:
        cells = kit_cells.write_kit_cells(folder, KIT_CELLS, defined)
    except (KeyError, OSError, kit_cells.KitCellError) as error:
        raise AmplitudeError(f"kit cells: {error}") from None
    lines.append(f".include {cells.resolve()}")
    return lines


def tail_levels(code):
    if not 0 <= code < 2 ** TAIL_BITS:
        raise AmplitudeError(f"tail code {code} out of range")
    return ["high" if (code >> bit) & 1 else "low" for bit in range(TAIL_BITS)]


def coarse_levels(units_on):
    return ["high" if k < units_on else "low" for k in range(COARSE_UNITS)]


def fine_levels(code):
    thermometer, binary = divmod(code, 32)
    return (["high" if (binary >> bit) & 1 else "low" for bit in range(5)]
            + ["high" if k < thermometer else "low" for k in range(15)])


def fixture(folder, title, header, netlist):
    """Supplies, bias, enable, shared static code drivers and the next stages of the DCO."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return [f"* {title}"] + includes(folder, header, netlist) + [
        "",
        "* SUPPLIES",
        "* The DCO alone is on vdd, so its supply current is the core current.",
        "Vdd vdd 0 {vdd}",
        "Vaux vaux 0 {vdd}",
        "",
        "* ENABLE AND BIAS",
        "Ven en_src 0 {vdd}",
        "Ren en_src en_in 50",
        "Xben en en_in vaux 0 sg13g2_buf_1",
        "Xbbias bias_en en_in vaux 0 sg13g2_buf_1",
        "Xbias vaux 0 bias_en itail icml ibuf_div ibuf_out bias",
        "",
        "* STATIC CODE DRIVERS",
        "* Lines that hold one level through the run share a kit buffer.",
        "Xbhigh high en_in vaux 0 sg13g2_buf_1",
        "Xblow low 0 vaux 0 sg13g2_buf_1",
        "",
        "* NEXT STAGES",
        "* The CML halver drives its own cml2cmos, as in div_chain. The TSPC halvers behind it are a",
        "* capacitor, since they cost a third more CPU time and moved swing and current by under 0.1%.",
        "Cw_outp outp 0 15f   $ wire estimate, 60 um of Metal5 to the dividers",
        "Cw_outn outn 0 15f   $ wire estimate",
        "Xdiv vaux 0 outp outn divp divn icml cml_div2",
        "Cwdivp divp 0 4f   $ wire estimate, 20 um CML pair",
        "Cwdivn divn 0 4f   $ wire estimate",
        "Xbdiv vaux 0 divp divn clk16 ibuf_div cml2cmos",
        "Cclk16 clk16 0 18f   $ clock input of the first TSPC halver, 10 um of gate, and 3 fF of wire",
        "Xclk vaux 0 outp outn clk_out ibuf_out cml2cmos",
        "Cclk clk_out 0 200f   $ clk_out load",
        "Xdet vaux 0 outp outn en swing_high swing_det",
        "Xsync swing_sync swing_high vaux 0 sg13g2_buf_1   $ stands for the synchroniser input",
    ]


def dco_instance(tail, coarse, fine):
    """The DCO on vdd with its code lines given as node names, a list each."""
    if len(tail) != TAIL_BITS or len(coarse) != COARSE_UNITS or len(fine) != 20:
        raise AmplitudeError("dco_instance needs 4 tail, 63 coarse and 20 fine lines")
    return ["", "* DCO", "Xdco vdd 0 outp outn itail en " + " ".join(tail + coarse + fine) + " dco"]


def start_lines(coil_volts=0.09):
    """Initial voltage across the coil. Its DC resistance turns 0.09 V into about the peak coil
    current of the settled cycle, so a run starts near its final swing."""
    return [
        "",
        "* START",
        f".ic v(outp)={{0.567*vdd+{coil_volts / 2:.4f}}} v(outn)={{0.567*vdd-{coil_volts / 2:.4f}}}",
        ".option method=trap klu",
    ]


# RUNS

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ensure_spiceinit(folder):
    init = Path(folder) / ".spiceinit"
    if init.is_file() and "num_threads" in init.read_text():
        return
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        if not source.is_file():
            raise AmplitudeError(f"no such file: {source}")
        init.write_text(source.read_text())
    init.write_text(init.read_text() + "\nset num_threads=1\n")


def ngspice(folder, name, deck):
    """Run one deck in folder and return its log text; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ensure_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "aborted" in line
              or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise AmplitudeError(f"ngspice failed in {folder / name} (exit {result.returncode}): "
                             + " | ".join(errors[:5]))
    return text


def figures(text, names):
    """Values printed as 'name = number' in a log, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise AmplitudeError(f"figure {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise AmplitudeError(f"figure {name} is not a number: {found[0]}") from None
    return values


def trial_deck(folder, header, netlist, code, band=SEARCH_COARSE):
    period = 1 / NOMINAL_HZ
    stop = TRIAL_CYCLES * period
    step = period / STEPS_PER_CYCLE
    start = stop - WINDOW_CYCLES * period
    lines = fixture(folder, f"amplitude search trial, tail code {code}", header, netlist)
    lines += dco_instance(tail_levels(code), coarse_levels(band), fine_levels(SEARCH_FINE))
    # Each trial starts below every swing near the threshold, so the detector only has to rise,
    # which takes 2.5 ns, and never has to fall back from a start-up overshoot.
    lines += start_lines(0.06)
    lines += [
        ".save v(outp) v(outn) v(swing_high) i(vdd)",
        "",
        ".control",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"meas tran top max v(outp) from={start:.4e} to={stop:.4e}",
        f"meas tran bottom min v(outp) from={start:.4e} to={stop:.4e}",
        f"meas tran supply avg i(vdd) from={start:.4e} to={stop:.4e}",
        "let swing = (top - bottom)/2",
        "let current = -supply*1e3",
        "echo \"swing_v = $&swing\"",
        "echo \"current_ma = $&current\"",
        "set wr_singlescale",
        f"wrdata amplitude_trial{code}.txt v(swing_high)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_detector(path, vdd):
    """Level of swing_high at the end of a trial, as a share of vdd, and the time of its last
    crossing of vdd/2 (-1 if it never crossed)."""
    if not path.is_file():
        raise AmplitudeError(f"ngspice wrote no detector waveform {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (IndexError, ValueError):
            continue
    if len(rows) < 100:
        raise AmplitudeError(f"{path}: only {len(rows)} samples")
    last = -1.0
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            last = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
    return rows[-1][1] / vdd, last


def run_trial(folder, header, netlist, code, vdd, band=SEARCH_COARSE):
    text = ngspice(folder, f"amplitude_trial{code}", trial_deck(folder, header, netlist, code, band))
    values = figures(text, ["swing_v", "current_ma"])
    level, last = read_detector(Path(folder) / f"amplitude_trial{code}.txt", vdd)
    return Trial(code, level >= 0.5, values["swing_v"], values["current_ma"], last * 1e9 if last > 0 else -1.0,
                 level)


def search(folder, header, netlist, vdd=None, band=SEARCH_COARSE):
    """Tail code chosen as the sequencer does: successive approximation from the MSB, a trial
    bit kept while swing_high is low, and the result plus one unit, at most 15. The sequencer
    searches at the band that its band search chose, fine code at mid-range."""
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise AmplitudeError("supply voltage unknown: pass vdd or set SIGNOFF_VDD")
    start = cpu_seconds()
    result = Search(code=0, band=band)
    code = 0
    for bit in reversed(range(TAIL_BITS)):
        trial = run_trial(folder, header, netlist, code | (1 << bit), vdd, band)
        result.trials.append(trial)
        if not trial.high:
            code |= 1 << bit
    result.code = min(code + 1, 2 ** TAIL_BITS - 1)
    result.cpu = cpu_seconds() - start
    return result


# BAND OF THE SEQUENCER

def probe_deck(folder, header, netlist, units_on):
    period = 1 / NOMINAL_HZ
    step = period / STEPS_PER_CYCLE
    skip = PROBE_SKIP_CYCLES * period
    lines = fixture(folder, f"band probe, {units_on} coarse units, tail code {BAND_SEARCH_TAIL}", header, netlist)
    lines += dco_instance(tail_levels(BAND_SEARCH_TAIL), coarse_levels(units_on), fine_levels(SEARCH_FINE))
    lines += start_lines(0.09)
    lines += [
        ".save v(outp) v(outn)",
        "",
        ".control",
        f"tran {step:.4e} {PROBE_CYCLES * period:.4e} 0 {step:.4e}",
        "let vd = v(outp) - v(outn)",
        "let first = -1",
        "let last = -1",
        f"meas tran first when vd=0 rise=1 td={skip:.4e}",
        f"meas tran last when vd=0 rise={PROBE_WINDOW_CYCLES + 1} td={skip:.4e}",
        "if first gt 0 and last gt first",
        f"  let frequency = {PROBE_WINDOW_CYCLES}/(last - first)",
        "  echo \"probe_hz = $&frequency\"",
        "else",
        "  echo \"band probe: no full frequency window\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def target_band(units, frequencies, target=NOMINAL_HZ):
    """Coarse code nearest target from two probes, with 1/f^2 linear in the units switched in."""
    (units_a, units_b), (f_a, f_b) = units, frequencies
    if units_a == units_b or not (f_a > 0 and f_b > 0):
        raise AmplitudeError(f"band probes unusable: {units} units at {frequencies} Hz")
    slope = (f_b ** -2 - f_a ** -2) / (units_b - units_a)
    if slope <= 0:
        raise AmplitudeError("the coarse bank does not lower the frequency")
    band = units_a + (target ** -2 - f_a ** -2) / slope
    return int(min(max(round(band), 0), COARSE_UNITS))


def sequencer_band(folder, header, netlist):
    """The band that the sequencer's band search picks: the code nearest 3.2 GHz at tail code 15
    and fine code 256, from two probe runs. Returns the band and the probe frequencies."""
    frequencies = []
    for units_on in PROBE_UNITS:
        text = ngspice(folder, f"band_probe{units_on}", probe_deck(folder, header, netlist, units_on))
        frequencies.append(figures(text, ["probe_hz"])["probe_hz"])
    return target_band(PROBE_UNITS, frequencies), frequencies


def report(result, stream=sys.stdout):
    for trial in result.trials:
        print(f"tail trial {trial.code:2d}: swing_high {int(trial.high)} ({trial.level:.2f} vdd), "
              f"swing {trial.swing_v:.3f} V a side, "
              f"{trial.current_ma:.2f} mA, last edge at {trial.decided_ns:.2f} ns", file=stream)
    print(f"tail code {result.code} at band {result.band}", file=stream)


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print("amplitude: missing environment: " + ", ".join(missing), file=sys.stderr)
        return 1
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    try:
        band, _ = sequencer_band(folder, header, netlist)
        result = search(folder, header, netlist, band=band)
    except AmplitudeError as error:
        print(f"amplitude: {error}", file=sys.stderr)
        return 1
    report(result, sys.stderr)
    print(f"tail_code = {result.code}")
    print(f"amplitude CPU seconds: {cpu_seconds():.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
