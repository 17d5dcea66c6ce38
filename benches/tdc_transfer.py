import functools
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_measure as lm  # noqa: E402
import tdc_measure as tm  # noqa: E402
from kit_cells import write_kit_cells  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 3e-9
SOURCE_EDGE = 0.1e-9
ENABLE_AT = 1e-9
SUPPLY_RAMP = 0.2e-9

# INPUT GRID
# The grid brackets every code edge within 10 ps, and the wide inputs show saturation, hold and
# clear timing to +-200 ps.
GRID = [-200e-12, -100e-12, -55e-12, -45e-12, -35e-12, -25e-12, -15e-12, -5e-12,
        5e-12, 15e-12, 25e-12, 35e-12, 45e-12, 55e-12, 100e-12, 200e-12]
# A mismatch sample moves the zero as well as the bins, by up to about 22 ps at slow. With the
# arming latch the drawn line's zero lies at -34.7 ps and q0's edge at -63.3 ps at slow, so the
# sample grid reaches from -125 to +45 ps. Its search places inputs at edges predicted from the
# stage residuals, so the grid only has to span the line and give residuals near every edge.
SAMPLE_GRID = [-125e-12, -85e-12, -45e-12, 0.0, 45e-12]
RESOLUTION = 0.7e-12         # widest edge bracket of the full-line run
SAMPLE_RESOLUTION = 1.25e-12 # a mismatch sample settles for bins within 1.25 ps, one pass fewer
MAX_PASSES = 8
SAMPLE_PASSES = 16          # eight guided passes, then halving from brackets up to 45 ps wide
GUIDED_PASSES = 8
RESTART_EDGE = FIRST_EDGE + PERIOD   # a sample converts on the second reference edge of one power-up run
STATE_AT = RESTART_EDGE - 0.2e-9     # and restarts from that run here, before its earliest divided edge
CAPTURE_AT = RESTART_EDGE + PERIOD / 2   # clk_ctl's source edge, where a restarted conversion is read
PIN_TOLERANCE = 3e-12       # source delay against the edge seen at the PFD pins
HOLD_WINDOW = 0.2e-9        # later divided edges may still convert at capture
SKEW_INPUTS = 60e-12        # conversions whose PFD skew is taken, within the line's range
GATE_RESET = 0.3e-9         # without the PFD, clear_n cuts up and dn this long after the later edge
GATE_RELEASE = 0.85 * PERIOD   # and rises again after the reference and divided pulses have ended

# LATE SWEEP
# Divided edges 1 to 9.9 ns late must decode as the reference leading, also when the previous
# cycle's divided edge was as late and the PFD outputs were still high at the end of the clear
# (DR-23). Lags from the window before the end of the clear on are converted twice in one run,
# a cycle apart, and read at the second capture, so that the clear sees the first cycle's edges.
LATE_FIRST = 1e-9
LATE_LAST = 9.9e-9
LATE_STEP = 0.5e-9
LATE_FINE = 20e-12          # across the end of the clear
LATE_WINDOW = 0.5e-9        # before and after the end of the clear, as the run measures it
LATE_MARGIN = 0.1e-9        # before the lag whose PFD outputs fall as the clear ends, if that is earlier
LATE_CLEAR_TOLERANCE = 0.3e-9   # the coarse tolerances end a pair's clear up to 0.19 ns after the grid's
LATE_STATE_AT = CAPTURE_AT - 0.2e-9   # the first late conversion's start has settled, its capture not yet come
LATE_CAPTURE = CAPTURE_AT + PERIOD

# TOLERANCES
# The code edges need the line's delays to 0.05 ps a cell. With the default trtol they moved by up
# to 1 ps at slow, and with reltol 2e-4 by 0.5 ps at typical; trtol 2 moved none by more than the
# 0.63 ps bracket at typical and saves 15% of the CPU time. The late inputs are judged by their
# words alone and run at the default tolerances, which moved the clear by 0.1 ns at typical, so
# hold and clear timing come from the grid only.
PRECISE = "method=trap reltol=1e-4 trtol=2"
COARSE = "method=trap reltol=1e-3 trtol=7"

OUTPUTS = ["done", "up_hold"] + [f"q{k}" for k in range(tm.ARBITERS)]


class BenchError(RuntimeError):
    pass


@dataclass
class Transfer:
    edges: np.ndarray                 # s, delay of the divided edge after the reference edge
    step: float
    step_max: float
    step_min: float
    zero: float
    range_low: float
    range_high: float
    resolution: float
    monotonic: bool
    codes: list
    hold: float = None
    clear_margin: float = None
    done_ok: bool = None
    late_sign_ok: bool = None
    late_rerun: int = None            # late lags run again at the grid's tolerances
    late: list = field(default_factory=list, repr=False)   # records of the late sweep
    late_clear: float = None          # s, end of the clear after the reference edge, from the grid
    late_release: float = None        # s, PFD outputs high after the divided edge, from the grid
    late_cpu: float = None            # CPU s of the late sweep
    late_swallowed: float = None      # s, least lag whose next reference edge the PFD swallowed, or None
    power: float = None
    pfd_skew: float = None            # s, median PFD skew of the first run's conversions within SKEW_INPUTS
    conversions: int = 0
    cpu: float = 0.0
    records: list = field(default_factory=list, repr=False)


# SETUP

def setup(folder, header=None, netlist=None, vdd=None, front="pfd"):
    if front not in ("pfd", "gates"):
        raise BenchError(f"unknown front end {front!r}")
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no such file: {path} (SIGNOFF_HEADER and SIGNOFF_NETLIST must be set)")
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD is not set") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.is_file():
        source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not source.is_file():
            raise BenchError(f"no such file: {source}")
        init.write_text(source.read_text() + "\nset num_threads=1\n")
    cells = ["sg13g2_buf_1"] + (["sg13g2_and2_2"] if front == "gates" else [])
    kit = write_kit_cells(folder, cells, netlist.read_text())
    return {"folder": folder, "header": header.resolve(), "netlist": netlist.resolve(), "kit": kit, "vdd": vdd,
            "front": front}


# DECK

def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pulse(points, start, length, vdd):
    points += [(start - SOURCE_EDGE / 2, 0.0), (start + SOURCE_EDGE / 2, vdd),
               (start + length - SOURCE_EDGE / 2, vdd), (start + length + SOURCE_EDGE / 2, 0.0)]


def stimulus(inputs, vdd):
    """Sources for ref, div, clk_ctl, en and the gates' clear_n: one reference edge a cycle and one after the last."""
    ref, div, clock = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    enable = [(0.0, 0.0), (ENABLE_AT - SOURCE_EDGE / 2, 0.0), (ENABLE_AT + SOURCE_EDGE / 2, vdd)]
    clear = list(enable)
    for k, delay in enumerate(list(inputs) + [None]):
        edge = FIRST_EDGE + k * PERIOD
        pulse(ref, edge, PERIOD / 2, vdd)
        if delay is None:
            break
        pulse(div, edge + delay, 0.3 * PERIOD, vdd)
        pulse(clock, edge + PERIOD / 2, PERIOD / 2 - SOURCE_EDGE, vdd)
        later = edge + max(delay, 0.0) + GATE_RESET
        clear += [(later - SOURCE_EDGE / 2, vdd), (later + SOURCE_EDGE / 2, 0.0),
                  (edge + GATE_RELEASE - SOURCE_EDGE / 2, 0.0), (edge + GATE_RELEASE + SOURCE_EDGE / 2, vdd)]
    stop = FIRST_EDGE + len(inputs) * PERIOD + 1e-9
    return {"ref": pwl(ref), "div": pwl(div), "clk": pwl(clock), "en": pwl(enable), "clr": pwl(clear)}, stop


def front(setup_, sources):
    if setup_["front"] == "pfd":
        return f"""* PFD
Vrst rst_src 0 {sources['rst']}
Rrst rst_src rst_in 50
Xrst rst_n rst_in vaux 0 sg13g2_buf_1
Xpfd vaux 0 ref div rst_n up dn pfd
"""
    return f"""* PFD OUTPUT STAGE
* The line is driven without the PFD: two kit AND gates stand for the PFD's output gates, and
* clear_n, a source of its own, cuts both {GATE_RESET * 1e9:.1f} ns after the later edge.
Vclr clr_src 0 {sources['clr']}
Rclr clr_src clr_in 50
Xclr clear_n clr_in vaux 0 sg13g2_buf_1
Xup_gate up ref clear_n vaux 0 sg13g2_and2_2
Xdn_gate dn div clear_n vaux 0 sg13g2_and2_2
"""


def circuit(setup_, title, sources):
    """The bench netlist up to the options, with the source values given as ngspice text."""
    outputs = " ".join(OUTPUTS)
    flops = "\n".join(f"Xload_{name} {name} vaux 0 flop_input" for name in OUTPUTS)
    return f"""tdc bench: {title}
.include {setup_['header']}
.include {setup_['netlist']}
.include {setup_['kit']}

* SUPPLIES
* The line alone is on vtdc, so its current is the TDC's power.
{sources['note']}
Vtdc vtdc 0 {sources['supply']}
Vaux vaux 0 {sources['supply']}

* REFERENCE AND DIVIDED CLOCK
Vref ref_src 0 {sources['ref']}
Rref ref_src ref_in 50
Xref ref ref_in vaux 0 sg13g2_buf_1
Vdiv div_src 0 {sources['div']}
Rdiv div_src div_in 50
Xdiv div div_in vaux 0 sg13g2_buf_1

{front(setup_, sources)}
* CAPTURE CLOCK AND ENABLE
Vclk clk_src 0 {sources['clk']}
Rclk clk_src clk_in 50
Xclk clk_ctl clk_in vaux 0 sg13g2_buf_1
Cw_clk clk_ctl 0 10f   $ wire estimate, clock spine to the logic
Ven en_src 0 {sources['en']}
Ren en_src en_in 50
Xen en en_in vaux 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xtdc vtdc 0 up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up_hold tdc_line

* LOGIC INPUTS
.subckt flop_input d vdd vss
XMn dn d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u   $ D input pair of sg13g2_dfrbp_1
XMp dn d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
Cw d vss 3f   $ wire estimate, 30 um to the logic
.ends flop_input
{flops}
"""


POWER_UP_NOTE = """* The supplies ramp up and the transient skips the operating point, which the latches and the
* PFD did not always reach at ss and -40 C; rst_n and en low hold both blocks reset until the
* first reference edge."""
RESTART_NOTE = """* Every node starts where a power-up run left it, one conversion and one clear after power-up
* and shortly before the next reference edge, so the operating point only fills in the nodes
* inside the compact models."""


def power_up_sources(inputs, vdd):
    sources, stop = stimulus(inputs, vdd)
    sources = {name: f"PWL({points})" for name, points in sources.items()}
    sources.update(supply=f"PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})", rst=sources["en"], note=POWER_UP_NOTE)
    return sources, stop


def deck(setup_, title, inputs, options=PRECISE):
    sources, stop = power_up_sources(inputs, setup_["vdd"])
    saved = "ref div up dn clk_ctl xtdc.clr_b " + " ".join(OUTPUTS)
    return circuit(setup_, title, sources) + f""".option {options}
.control
set filetype=binary
save {saved} i(vtdc)
tran 1p {stop:.6e} 0 100p uic
write {title}.raw {saved} i(vtdc)
rusage trantime
.endc
.end
"""


def state_deck(setup_, title, stop=STATE_AT):
    """Power-up, one conversion at zero input and its clear, up to STATE_AT with every node saved.

    The arbiters' internal nodes then settle from the clear as before every conversion of the
    full-line run but its first. On the drawn line, whose clear ends 1.15 ns before the next
    reference edge at slow, restarting from power-up alone moved edges 6 to 9 by about 1.1 ps.
    """
    sources, _ = power_up_sources([0.0], setup_["vdd"])
    return circuit(setup_, title, sources) + f""".option {PRECISE}
.control
set filetype=binary
save all
tran 1p {stop:.6e} 0 100p uic
write {title}.raw all
.endc
.end
"""


def shifted(points, start):
    """PWL points moved earlier by start, beginning at the value they had at start."""
    times = [t for t, _ in points]
    values = [v for _, v in points]
    kept = [(t - start, v) for t, v in points if t > start]
    return pwl([(0.0, float(np.interp(start, times, values)))] + kept)


def conversion_sources(delay, vdd):
    """Sources of one conversion restarted at STATE_AT, with its own divided edge.

    clk_ctl falls as at the end of the state run's cycle. The reference and divided edges are
    steps, as their falling edges come after the line has settled and only cost time steps.
    """
    clock = [(0.0, 0.0)]
    pulse(clock, FIRST_EDGE + PERIOD / 2, PERIOD / 2 - SOURCE_EDGE, vdd)
    ref = [(0.0, 0.0), (RESTART_EDGE - SOURCE_EDGE / 2, 0.0), (RESTART_EDGE + SOURCE_EDGE / 2, vdd)]
    div = [(0.0, 0.0), (RESTART_EDGE + delay - SOURCE_EDGE / 2, 0.0), (RESTART_EDGE + delay + SOURCE_EDGE / 2, vdd)]
    later = RESTART_EDGE + max(delay, 0.0) + GATE_RESET
    clear = [(0.0, vdd), (later - SOURCE_EDGE / 2, vdd), (later + SOURCE_EDGE / 2, 0.0)]
    return {"ref": shifted(ref, STATE_AT), "div": shifted(div, STATE_AT), "clk": shifted(clock, STATE_AT),
            "clr": shifted(clear, STATE_AT)}


def initial_conditions(waves, at=None):
    """.ic lines for every circuit node at the end of the state run, or at time at.

    Nodes inside the compact models (named with #) are left out because ngspice ignores them,
    and so are the nodes that a source drives, which would fight the source.
    """
    driven = {"vtdc", "vaux", "ref_src", "div_src", "rst_src", "clk_src", "en_src"}
    if at is not None and not waves["time"][0] <= at <= waves["time"][-1] + 1e-12:
        raise BenchError(f"no state at {at * 1e9:.3f} ns in the state run")
    lines = [f".ic v({name})={values[-1] if at is None else np.interp(at, waves['time'], values):.9g}"
             for name, values in waves.items()
             if name != "time" and "#" not in name and "(" not in name and name not in driven]
    return "\n".join(lines)


def conversion_deck(setup_, title, inputs, initial, options=PRECISE):
    """One transient a conversion, each from the saved state, with the inputs swapped by alter.

    The conversions restart from a power-up run rather than from an operating point. At the
    operating point the arbiters' internal nodes are fully settled (1.11 V at typical), where a
    conversion finds them still settling from the clear, and the point itself needed source
    stepping at every run. The word is read at the source edge of clk_ctl, which does not rise,
    as the clear that it would start is of no use to a sample. The taps are saved under their
    schematic names and under the flattened names of the extracted line, and each write names no
    vectors, so ngspice drops the names that do not exist. Without taps the search halves.
    """
    vdd = setup_["vdd"]
    taps = " ".join(f"xtdc.xst{k}{joint}{tap}" for k in range(tm.ARBITERS) for joint in "._" for tap in ("data", "ref"))
    return restart_deck(setup_, title, [conversion_sources(delay, vdd) for delay in inputs], initial,
                        f"ref div up dn {' '.join(OUTPUTS)} {taps}", CAPTURE_AT - STATE_AT + 10e-12, STATE_AT, options)


def restart_deck(setup_, title, runs, initial, saved, stop, state_at, options):
    """Transients from one saved state, each with its own divided clock, swapped by alter."""
    vdd = setup_["vdd"]
    first = runs[0]
    sources = {"supply": "{vdd}", "rst": f"{vdd:.6g}", "en": f"{vdd:.6g}", "note": RESTART_NOTE,
               "ref": f"PWL({first['ref']})", "div": f"PWL({first['div']})", "clk": f"PWL({first['clk']})",
               "clr": f"PWL({first.get('clr', f'0 {vdd:.6g}')})"}
    lines = []
    for k, run in enumerate(runs):
        lines.append(f"alter @vdiv[pwl] = [ {run['div']} ]")
        if setup_["front"] == "gates":
            lines.append(f"alter @vclr[pwl] = [ {run['clr']} ]")
        lines.append(f"tran 1p {stop:.6e} 0 100p")
        lines.append(f"write {title}_{k}.raw")
    control = "\n".join(lines)
    return circuit(setup_, title, sources) + f"""
* STATE AT {state_at * 1e9:.2f} NS
{initial}

.option {options}
.control
set filetype=binary
save {saved}
{control}
rusage trantime
.endc
.end
"""


def late_sources(delay, vdd, state_at=LATE_STATE_AT):
    """Sources of a late pair restarted at state_at: the reference edge of the state run with
    its divided edge delay late, its clear, and the next reference edge, again with its divided
    edge delay late, up to the next capture."""
    ref, clock = [(0.0, 0.0)], [(0.0, 0.0)]
    pulse(ref, RESTART_EDGE, PERIOD / 2, vdd)
    ref += [(RESTART_EDGE + PERIOD - SOURCE_EDGE / 2, 0.0), (RESTART_EDGE + PERIOD + SOURCE_EDGE / 2, vdd)]
    pulse(clock, FIRST_EDGE + PERIOD / 2, PERIOD / 2 - SOURCE_EDGE, vdd)
    pulse(clock, CAPTURE_AT, PERIOD / 2 - SOURCE_EDGE, vdd)
    div = [(0.0, 0.0)]
    pulse(div, RESTART_EDGE + delay, 0.3 * PERIOD, vdd)
    second = RESTART_EDGE + PERIOD + delay
    div += [(second - SOURCE_EDGE / 2, 0.0), (second + SOURCE_EDGE / 2, vdd)]
    return {"ref": shifted(ref, state_at), "div": shifted(div, state_at), "clk": shifted(clock, state_at)}


# RUNS

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(setup_, title, text):
    folder = setup_["folder"]
    path = folder / f"{title}.sp"
    path.write_text(text)
    log = folder / f"{title}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "aborted" in line or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {title} (exit {result.returncode}): " + " | ".join(errors[:3]))


def simulate(setup_, title, inputs, options=PRECISE):
    """Run one transient of conversions, one a reference cycle, from power-up.

    The first conversion matched later ones to 0.2 ps once every mid node recharges fully in a
    clear, so no cycle is spent on warming up.
    """
    ngspice(setup_, title, deck(setup_, title, inputs, options))
    waves = tm.read_raw(setup_["folder"] / f"{title}.raw")
    renamed = {name.replace("xtdc.", ""): value for name, value in waves.items()}
    records = tm.conversions(renamed, setup_["vdd"], len(inputs))
    for record, programmed in zip(records, inputs):
        record["programmed"] = programmed
        if abs(programmed) <= HOLD_WINDOW and not record["settled"]:
            raise BenchError(f"an output was between levels at capture, input {programmed * 1e12:.2f} ps in {title}")
    return records, renamed


def power_up_state(setup_, title="tdc_state"):
    """Initial conditions of the sample's conversions: every node at STATE_AT after power-up."""
    ngspice(setup_, title, state_deck(setup_, title))
    return initial_conditions(tm.read_raw(setup_["folder"] / f"{title}.raw"))


def convert(setup_, title, inputs, initial, options=PRECISE):
    """Run each input as its own conversion from the saved state, in one ngspice process.

    The same header gives every process of a sample the same mismatch, and alter keeps it
    between the transients of one process.
    """
    if RESTART_EDGE + min(inputs) - SOURCE_EDGE / 2 <= STATE_AT:
        raise BenchError(f"input {min(inputs) * 1e12:.2f} ps starts before the saved state")
    ngspice(setup_, title, conversion_deck(setup_, title, inputs, initial, options))
    vdd = setup_["vdd"]
    records = []
    for k, programmed in enumerate(inputs):
        waves = tm.read_raw(setup_["folder"] / f"{title}_{k}.raw")
        waves = {name.replace("xtdc.", ""): value for name, value in waves.items()}
        record = tm.capture(waves, vdd, CAPTURE_AT - STATE_AT)
        record["programmed"] = programmed
        if abs(programmed) <= HOLD_WINDOW and not record["settled"]:
            raise BenchError(f"an output was between levels at capture, input {programmed * 1e12:.2f} ps in {title}")
        if abs(programmed) <= SKEW_INPUTS:
            record["skew"] = lm.pfd_skew(waves["time"], waves["up"], waves["dn"], vdd / 2, record["reference"],
                                         record["reference"] + record["input"])
        records.append(record)
    return records, None


def late_group(setup_, title, lags, initial, options, state_at):
    """One group of late lags in one ngspice process, from the state at state_at.

    From STATE_AT each lag is one conversion read at the first capture; from later states each
    is a late pair read at the second. Returns the records, None for a lag whose transient
    stopped, and whether ngspice reported an error.
    """
    if RESTART_EDGE + min(lags) - SOURCE_EDGE / 2 <= state_at:
        raise BenchError(f"lag {min(lags) * 1e9:.3f} ns starts before the state at {state_at * 1e9:.2f} ns")
    vdd = setup_["vdd"]
    paired = state_at != STATE_AT
    if paired and state_at < LATE_STATE_AT:
        raise BenchError(f"a late pair cannot restart before {LATE_STATE_AT * 1e9:.2f} ns")
    capture = (LATE_CAPTURE if paired else CAPTURE_AT) - state_at
    runs = [late_sources(lag, vdd, state_at) if paired else conversion_sources(lag, vdd) for lag in lags]
    try:
        ngspice(setup_, title, restart_deck(setup_, title, runs, initial,
                                            f"ref div up dn xtdc.clr_b {' '.join(OUTPUTS)}", capture + 10e-12,
                                            state_at, options))
        failed = False
    except BenchError:
        failed = True
    records = []
    for k, lag in enumerate(lags):
        try:
            waves = tm.read_raw(setup_["folder"] / f"{title}_{k}.raw")
            waves = {name.replace("xtdc.", ""): value for name, value in waves.items()}
            records.append(late_record(waves, vdd, lag, capture, paired))
        except (OSError, tm.MeasureError):
            records.append(None)
    return records, failed


def late_record(waves, vdd, lag, capture, paired):
    """The word at capture, the measured lag and, for a pair, the end of the clear between its
    two conversions, all referred to the first reference edge."""
    time = waves["time"]
    ref = tm.crossings(time, waves["ref"], vdd / 2, rising=True)
    div = tm.crossings(time, waves["div"], vdd / 2, rising=True)
    release = tm.crossings(time, waves["clr_b"], vdd / 2, rising=True) if "clr_b" in waves else np.zeros(0)
    if ref.size != 1 or div.size != 1 or (paired and release.size != 1):
        raise tm.MeasureError(f"lag {lag * 1e9:.3f} ns: {ref.size} reference edges, {div.size} divided edges and "
                              f"{release.size} clear ends before capture")
    first = ref[0] - PERIOD if paired else ref[0]
    record = tm.read_word(waves, vdd, capture)
    # A reference edge that comes while the PFD is still in its own reset raises no up.
    seen = tm.crossings(time, waves["up"], vdd / 2, rising=True) if "up" in waves else None
    if seen is None:
        raise tm.MeasureError("up was not saved")
    record.update(programmed=lag, input=div[0] - first, reference=first,
                  clear_end=release[0] - first if paired else None,
                  reference_seen=bool(np.any((seen > ref[0]) & (seen < capture))))
    return record


def late_sweep(setup_, grid, waves):
    """Every lag of the late sweep, from the grid run's clear and PFD timing.

    Lags whose divided edge comes before LATE_STATE_AT convert once from the sample's state, as
    their previous cycle's edges come well before the clear. Later ones are late pairs. One
    power-up run gives both states. Each group runs at the coarse tolerances, and a lag whose
    transient stops there runs again at the grid's.

    The pairs restart before the capture clock rises and never inside the one-shot: restarted
    within its hold delay on the drawn line, the clear ended 2.1 ns late.
    """
    end = tm.clear_end(grid)
    release = tm.pfd_release(waves, setup_["vdd"], grid)
    lags, _ = tm.late_inputs(end, release, LATE_FIRST, LATE_LAST, LATE_STEP, LATE_FINE, LATE_WINDOW, LATE_MARGIN)
    split = LATE_STATE_AT - RESTART_EDGE + SOURCE_EDGE
    groups = [("tdc_late_early", [lag for lag in lags if lag < split], STATE_AT),
              ("tdc_late_pairs", [lag for lag in lags if lag >= split], LATE_STATE_AT)]
    title = "tdc_late_state"
    ngspice(setup_, title, state_deck(setup_, title, LATE_STATE_AT))
    state = tm.read_raw(setup_["folder"] / f"{title}.raw")

    reruns = []
    records = []
    for name, group, state_at in groups:
        if not group:
            continue
        initial = initial_conditions(state, state_at)
        found, failed = late_group(setup_, name, group, initial, COARSE, state_at)
        missing = [lag for lag, record in zip(group, found) if record is None]
        if failed and not missing:
            raise BenchError(f"ngspice reported an error in {name} but every lag was read")
        if missing:
            again, failed = late_group(setup_, f"{name}_precise", missing, initial, PRECISE, state_at)
            if failed or any(record is None for record in again):
                raise BenchError(f"late lags {[round(lag * 1e9, 3) for lag in missing]} ns stopped at both tolerances")
            found = [record for record in found if record is not None] + again
            reruns += missing
        records += found
    strays = [record for record in records if record["clear_end"] is not None
              and abs(record["clear_end"] - end) > LATE_CLEAR_TOLERANCE]
    if strays:
        raise BenchError(f"the clear of lag {strays[0]['programmed'] * 1e9:.3f} ns ended at "
                         f"{strays[0]['clear_end'] * 1e9:.3f} ns, the grid's at {end * 1e9:.3f} ns")
    return sorted(records, key=lambda record: record["programmed"]), end, release, reruns


def power(waves, vdd):
    time = waves["time"]
    current = waves.get("i(vtdc)")
    if current is None:
        raise BenchError("the TDC supply current was not saved")
    keep = time >= FIRST_EDGE + PERIOD
    if keep.sum() < 2:
        raise BenchError("no time after the first cycle")
    return float(-vdd * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def median_skew(records, waves, vdd):
    """The PFD's skew (loop_measure.pfd_skew) over one run's conversions near zero: with identical
    input paths it is the PFD's own, mismatch included."""
    near = [record for record in records if abs(record["programmed"]) <= SKEW_INPUTS]
    if not near or "up" not in waves or "dn" not in waves:
        raise BenchError("no PFD skew near zero: the run needs conversions within SKEW_INPUTS and up and dn saved")
    skews = [lm.pfd_skew(waves["time"], waves["up"], waves["dn"], vdd / 2, record["reference"],
                         record["reference"] + record["input"]) for record in near]
    return float(np.median(skews))


def bisect(setup_, records, name, conversions, resolution=RESOLUTION, run=None, guided=False, limit=MAX_PASSES):
    """Halve every code-edge bracket until all are within the resolution.

    The input is the delay between the divided and reference source edges, whose paths to the
    PFD pins are identical. The edges measured at the pins agree with it only to about 0.5 ps,
    because crossings are interpolated between time steps, so the search runs on the source delay.
    run takes (setup_, title, inputs) like simulate, which it defaults to. Guided, the first
    GUIDED_PASSES passes aim at the edges predicted from the stage residuals (guided_inputs).
    """
    run = run or simulate
    for passes in range(limit):
        programmed = np.array([record["programmed"] for record in records])
        words = np.array([record["bits"] for record in records])
        low, high = tm.brackets(programmed, words)
        if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
            raise BenchError("the grid does not reach both sides of every code edge")
        if guided and passes < GUIDED_PASSES:
            wanted = tm.guided_inputs(records, low, high, resolution)
        else:
            wanted = tm.next_inputs(low, high, resolution)
        if not wanted:
            # Mismatch in the two source buffers shifts every input alike (3.25 ps in one sample at
            # slow), so only the spread about the median shift is held to the tolerance.
            shifts = np.array([record["input"] - record["programmed"] for record in records])
            spread = np.abs(shifts - np.median(shifts)).max()
            if spread > PIN_TOLERANCE:
                raise BenchError(f"the divided edge at the PFD pins strays {spread * 1e12:.2f} ps from its source delay")
            return low, high, records, conversions
        new, _ = run(setup_, f"{name}_pass{passes + 1}", wanted)
        records = records + new
        conversions += len(wanted)
    raise BenchError(f"brackets still wider than {resolution * 1e12:.2f} ps after {limit} passes")


def transfer(folder, header=None, netlist=None, vdd=None):
    """The full-line transfer at one corner: code edges, step, zero, range, hold and clear timing.

    The runs go in folder, from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD unless given.
    The edges are the inputs where q0 to q9 turn on; zero is the edge of q4, where the word
    turns from -1 to +1, and range_low and range_high are the edges of q0 and q9.
    """
    start = cpu_seconds()
    setup_ = setup(folder, header, netlist, vdd)
    grid, waves = simulate(setup_, "tdc_grid", GRID)
    # At fast the drawn line's late run once stopped at the coarse tolerances on a time step too
    # small and ran through at the grid's; late_rerun counts the lags run so.
    late_start = cpu_seconds()
    late, late_clear, late_release, late_reruns = late_sweep(setup_, grid, waves)
    late_cpu = cpu_seconds() - late_start
    low, high, records, count = bisect(setup_, grid, "tdc", len(grid) + len(late))
    result = tm.figures(low, high)
    bad_words = [record for record in records if not tm.thermometer(record["bits"])]
    if bad_words:
        raise BenchError(f"word {bad_words[0]['bits'].astype(int)} at {bad_words[0]['input'] * 1e12:.2f} ps is no thermometer code")
    done_ok = all(record["done"] for record in grid)
    late_sign_ok = all(tm.late_ok(record) for record in late)
    swallowed = [record["programmed"] for record in late if not record["reference_seen"]]
    return Transfer(
        edges=result["edges"], step=result["step_mean"], step_max=result["step_max"], step_min=result["step_min"],
        zero=result["zero"], range_low=result["range_low"], range_high=result["range_high"],
        resolution=result["resolution"], monotonic=result["monotonic"], codes=tm.codes_seen(records),
        hold=tm.worst_hold(grid), clear_margin=tm.worst_margin(grid), done_ok=done_ok, late_sign_ok=late_sign_ok, late_rerun=len(late_reruns),
        late=late, late_clear=late_clear, late_release=late_release, late_cpu=late_cpu,
        late_swallowed=min(swallowed) if swallowed else None, power=power(waves, setup_["vdd"]), pfd_skew=median_skew(grid, waves, setup_["vdd"]), conversions=count, cpu=cpu_seconds() - start,
        records=records)


def sample(folder, header=None, netlist=None, vdd=None, front="pfd"):
    """Code edges of one mismatch sample, from a short grid and a guided search.

    Every conversion is a short transient of its own from one saved state, which costs about
    half a cycle of the full-line run's long transient.
    """
    start = cpu_seconds()
    setup_ = setup(folder, header, netlist, vdd, front)
    run = functools.partial(convert, initial=power_up_state(setup_))
    grid, _ = run(setup_, "tdc_sample_grid", SAMPLE_GRID)
    low, high, records, count = bisect(setup_, grid, "tdc_sample", len(grid), SAMPLE_RESOLUTION, run,
                                       guided=True, limit=SAMPLE_PASSES)
    result = tm.figures(low, high)
    skews = [record["skew"] for record in records if "skew" in record]
    if not skews:
        raise BenchError("no PFD skew near zero: the sample needs inputs within SKEW_INPUTS")
    return Transfer(
        edges=result["edges"], step=result["step_mean"], step_max=result["step_max"], step_min=result["step_min"],
        zero=result["zero"], range_low=result["range_low"], range_high=result["range_high"],
        resolution=result["resolution"], monotonic=result["monotonic"], codes=tm.codes_seen(records),
        pfd_skew=float(np.median(skews)), conversions=count, cpu=cpu_seconds() - start, records=records)
