import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import tdc_ports  # noqa: E402
from kit_cells import write_kit_cells  # noqa: E402

FLICKER_LOW = 10e3              # bottom of the jitter band
FLICKER_HIGH = 50e6             # half the reference rate, where the edge sequence folds
WHITE_AT = 1e9                  # the current noise is white here, above every flicker corner
OPEN = 1e15                     # a released hold
SHORT = 1e-3                    # a hold in place


class BlockNoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    """One switching node of a path: its output node (or a differential pair) and the gate nodes
    of the devices that drive it."""

    output: object
    inputs: tuple = ()

    @property
    def nodes(self):
        outputs = self.output if isinstance(self.output, tuple) else (self.output,)
        return outputs + tuple(self.inputs)


# PATHS

def flattened(stages):
    """The same stages with the TDC line's inner nodes as an extraction names them (xtdc.a_b)."""
    def rename(node):
        if not node.startswith("xtdc."):
            return node
        return "xtdc." + node[len("xtdc."):].replace(".", "_")
    return [Stage(tuple(rename(node) for node in stage.output) if isinstance(stage.output, tuple)
                  else rename(stage.output), tuple(rename(node) for node in stage.inputs)) for stage in stages]


def refbuf_path():
    """Pad edge to the PFD's reference input, a check on the refbuf bench's own estimate."""
    return [Stage("xrefbuf.n1", ("ref_in",)), Stage("ref", ("xrefbuf.n1",))]


def pfd_path(side):
    """Reference (side up) or divided (side dn) edge to the PFD output."""
    flop, gate, inp, out = (("xpfd.xup_ff", "xpfd.xup_gate", "ref", "up") if side == "up"
                            else ("xpfd.xdn_ff", "xpfd.xdn_gate", "div", "dn"))
    return [
        Stage(f"{flop}.clkneg", (inp,)),
        Stage(f"{flop}.clkpos", (f"{flop}.clkneg",)),
        Stage(f"{flop}.net5", (f"{flop}.clkpos", f"{flop}.clkneg", f"{flop}.net4", f"{flop}.net2")),
        Stage(f"{flop}.net1", (f"{flop}.net5",)),
        Stage(f"xpfd.{side}_q", (f"{flop}.net1",)),
        Stage(f"{gate}.net1", (f"xpfd.{side}_q", "xpfd.clear_n")),
        Stage(out, (f"{gate}.net1",)),
    ]


def tdc_path(side, stage=4):
    """PFD output to the arbiter inputs of one stage, along the slow (start) or fast (stop) line."""
    latch, offset, head, cell, line, tap = (("xlatch_start", "xstart", "xslow", "xslow", "s", "data")
                                            if side == "start" else
                                            ("xlatch_stop", "xstop", "xfast", "xfast", "f", "ref"))
    entry, first, clear = ("up", "sl", "xtdc.clr_b") if side == "start" else ("dn", "fl", "xtdc.clr_b")
    second = "sp" if side == "start" else "fp"
    stages = [
        Stage(f"xtdc.{latch}.mid", (entry, f"xtdc.{latch}.fb", "xtdc.arm")),
        Stage(f"xtdc.{first}", (f"xtdc.{latch}.mid",)),
        Stage(f"xtdc.xoffset.{offset}.mid", (f"xtdc.{first}", clear)),
        Stage(f"xtdc.{second}", (f"xtdc.xoffset.{offset}.mid",)),
        Stage(f"xtdc.xhead.{head}.mid", (f"xtdc.{second}", clear)),
        Stage(f"xtdc.{line}0", (f"xtdc.xhead.{head}.mid",)),
    ]
    for k in range(stage):
        stages += [Stage(f"xtdc.xst{k}.{cell}.mid", (f"xtdc.{line}{k}", clear)),
                   Stage(f"xtdc.{line}{k + 1}", (f"xtdc.xst{k}.{cell}.mid",))]
    stages += [Stage(f"xtdc.xst{stage}.{cell}.mid", (f"xtdc.{line}{stage}", clear)),
               Stage(f"xtdc.xst{stage}.{tap}", (f"xtdc.xst{stage}.{cell}.mid",))]
    return stages


def divider_path():
    """DCO edge to the divided edge: CML halver, CML-to-CMOS buffer and four TSPC halvers. At the
    divided rising edge the first three halvers carry (b falls, qb rises) and the last one
    evaluates (qb falls, q rises)."""
    cml, buf = "xdiv.xcml", "xdiv.xbuf"
    stages = [
        Stage(("xdiv.d2p", "xdiv.d2n"), (f"{cml}.ckp", f"{cml}.ckn", f"{cml}.mp", f"{cml}.mn", "icml")),
        Stage(f"{buf}.sp", (f"{buf}.gnp", f"{buf}.gpp")),
        Stage(f"{buf}.bp", (f"{buf}.ap",)),
        Stage(f"{buf}.cp", (f"{buf}.bp", f"{buf}.cn")),
        Stage(f"{buf}.dp", (f"{buf}.cp",)),
        Stage("xdiv.clk16", (f"{buf}.dp",)),
    ]
    clock = "xdiv.clk16"
    for k in (1, 2, 3):
        stages += [Stage(f"xdiv.xh{k}.b", (clock, f"xdiv.xh{k}.a", "rst")),
                   Stage(f"xdiv.qb{k}", (f"xdiv.xh{k}.b", clock))]
        clock = f"xdiv.qb{k}"
    stages += [Stage("xdiv.qb4", (clock, "xdiv.xh4.b")),
               Stage("div", ("xdiv.qb4",))]
    return stages


# FIXTURES

def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def detector_fixture(vdd, first_edge=2e-9, lead=3e-12):
    """refbuf, PFD and TDC line, with the divided edge lead after the reference edge at the
    sources, one warm-up cycle and one conversion."""
    edge = 0.5e-9
    ref = [(0, 0)]
    div = [(0, 0)]
    for k in range(2):
        at = first_edge + k * deck.PERIOD
        ref += [(at - edge / 2, 0), (at + edge / 2, vdd), (at + deck.PERIOD / 2 - edge / 2, vdd),
                (at + deck.PERIOD / 2 + edge / 2, 0)]
        div += [(at + lead - 0.1e-9, 0), (at + lead + 0.1e-9, vdd), (at + lead + 3e-9, vdd), (at + lead + 3.2e-9, 0)]
    lines = [
        "* SUPPLIES AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vctl ctl_src 0 {vdd}",
        "rctl ctl_src ctl_in 50",
        "xbuf_rst pfd_rst_n ctl_in vdd 0 sg13g2_buf_1",
        "xbuf_en tdc_en ctl_in vdd 0 sg13g2_buf_1",
        "",
        "* REFERENCE AND DIVIDED CLOCK",
        f"vref ref_src 0 PWL({pwl(ref)})",
        "rref ref_src ref_in 50",
        "xrefbuf vdd 0 ref_in ref clk_ctl refbuf",
        f"vdiv div_src 0 PWL({pwl(div)})",
        "rdiv div_src div_in 50",
        "xbuf_div div div_in vdd 0 sg13g2_buf_1   $ stands for the last halver's output inverter",
        "cw_div div 0 10f   $ wire estimate",
        "",
        "* DETECTOR",
        "xpfd vdd 0 ref div pfd_rst_n up dn pfd",
        *tdc_ports.instance("xtdc", "vdd", "0", "up", "dn", "clk_ctl", "tdc_en", "up_hold"),
    ]
    lines += [f"cw_{port} {port} 0 3f   $ wire estimate, to the logic" for port in tdc_ports.OUTPUTS]
    return lines, first_edge + deck.PERIOD, first_edge + deck.PERIOD + 2e-9


def divider_fixture(vdd, swing, release=4.2e-9):
    lines = [
        f".include {ROOT / 'circuits' / 'div_chain.sp'}",
        "",
        "* SUPPLIES AND CONTROLS",
        "vdd vdd 0 {vdd}",
        "vctl ctl_src 0 {vdd}",
        "rctl ctl_src ctl_in 50",
        "xbuf_bias bias_en ctl_in vdd 0 sg13g2_buf_1",
        f"vrst rst_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 0.1e-9:.4e} 0)",
        "rrst rst_src rst_in 50",
        "xbuf_rst rst rst_in vdd 0 sg13g2_buf_1",
        "",
        "* DCO OUTPUT",
        f"vdcop dcop 0 sin({{vdd/2}} {swing:.4f} 3.2e9 0 0 0)",
        f"vdcon dcon 0 sin({{vdd/2}} {swing:.4f} 3.2e9 0 0 180)",
        "rdcop dcop inp 50",
        "rdcon dcon inn 50",
        "cw_inp inp 0 15f   $ wire estimate",
        "cw_inn inn 0 15f   $ wire estimate",
        "",
        "* DIVIDER CHAIN AND ITS LOADS",
        "xbias vdd 0 bias_en itail icml ibuf_div ibuf_out bias",
        "XMtail itail itail 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ DCO tail diode",
        "XMout ibuf_out ibuf_out 0 0 sg13_lv_nmos w=4u l=0.4u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ clk_out buffer diode",
        "xdiv vdd 0 inp inn rst div icml ibuf_div div_chain",
        "xpfd_ff pfd_q pfd_qn div vdd vdd vdd 0 sg13g2_dfrbp_1   $ PFD input",
        "xctl_ff ctl_q ctl_qn div vdd vdd vdd 0 sg13g2_dfrbp_1   $ logic input",
        "cw_div div 0 10f   $ wire estimate",
    ]
    return lines, release, release + 8e-9


# EDGES

def crossing_before(time, value, level, before):
    """Time of the last crossing of level, either way, before a given time."""
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    inside = times <= before
    if not np.any(inside):
        return None, None
    k = np.nonzero(inside)[0][-1]
    return float(times[k]), float(slopes[k])


def stage_edges(wave, stages, start, stop):
    """Crossing time, slew and swing of each stage output, back from the last stage's first
    crossing after start: each stage takes its last crossing before the next stage's."""
    def signal(stage):
        if isinstance(stage.output, tuple):
            return wave[stage.output[0]] - wave[stage.output[1]]
        return wave[stage.output]

    time = wave["time"]
    edges = [None] * len(stages)
    before = stop
    for k in range(len(stages) - 1, -1, -1):
        value = signal(stages[k])
        window = (time >= start - 2e-9) & (time <= stop)
        level = 0.5 * (np.max(value[window]) + np.min(value[window]))
        swing = np.max(value[window]) - np.min(value[window])
        if k == len(stages) - 1:
            above = value > level
            index = np.nonzero((above[:-1] != above[1:]) & (time[:-1] >= start))[0]
            if index.size == 0:
                raise BlockNoiseError(f"{stages[k].output} does not switch after {start:.3e} s")
            before = time[index[0] + 1]
        at, slope = crossing_before(time, value, level, before)
        if at is None or at < start - 2e-9:
            raise BlockNoiseError(f"{stages[k].output} has no crossing before {before:.4e} s")
        edges[k] = (at, slope, swing)
        before = at
    return edges


# NOISE DECK

def hold_lines(nodes):
    lines = ["* HOLDS, OPEN UNTIL A STAGE USES THEM"]
    for k, node in enumerate(nodes):
        lines += [f"vh{k} hold{k} 0 dc 0 ac 1", f"rh{k} {node} hold{k} {OPEN:g} noisy=0", f"hs{k} sense{k} 0 vh{k} 1"]
    return lines


def quit_if(flag, first, second, index, same):
    """ngspice lines that end the deck when two strings are the same (same) or differ (not same)."""
    return [f'strcmp {flag} "{first}" "{second}"', f"if ${flag} {'=' if same else '<>'} 0",
            f'echo "stage {index} failed"', "quit", "end"]


def stage_commands(name, index, stage, values, nodes, plot):
    """op and noise of one stage with its nodes held at their values at its crossing; plot is the
    number of the stage's spectrum plot in its deck (each noise run adds two plots)."""
    held = [nodes.index(node) for node in stage.nodes]
    lines = [f"* STAGE {index}"]
    for k, node in zip(held, stage.nodes):
        lines += [f"alter vh{k} dc = {values[node]:.6f}", f"alter rh{k} = {SHORT:g}"]
    if isinstance(stage.output, tuple):
        p, n = held[0], held[1]
        current, output = f"i(vh{p}) - i(vh{n})", f"v(sense{p}, sense{n})"
    else:
        current, output = f"i(vh{held[0]})", f"v(sense{held[0]})"
    # A failed op leaves no current, and a failed noise run no plot of its number; the deck then
    # stops, and the caller starts a fresh deck at this stage.
    lines += ["op", f"let current{index} = {current}", f'set text{index} = "$&current{index}"',
              *quit_if(f"none{index}", f"$text{index}", "", index, True),
              f'echo "current{index} = $text{index}"',
              f"noise {output} vh{held[0]} dec 10 1e3 1e10", f"setplot noise{plot}",
              *quit_if(f"plot{index}", "$curplot", f"noise{plot}", index, False),
              f"wrdata {name}_stage{index}.txt onoise_spectrum", "setplot const"]
    lines += [f"alter rh{k} = {OPEN:g}" for k in held]
    return lines


def stage_jitter(frequency, density, current, slew, swing):
    """Edge jitter of one stage from the noise current at its crossing (A^2/Hz), in s rms.

    The white part integrates on the node while it swings through half its swing, so its variance
    in charge is S T / 2 with T that half swing over the slew, and the edge moves by that charge
    over the current. The flicker part moves the current itself, and the delay T with it.
    """
    if current == 0 or slew == 0:
        raise BlockNoiseError("a stage with no current or no slew at its crossing")
    window = abs(swing / 2 / slew)
    white = float(np.exp(np.interp(np.log(WHITE_AT), np.log(frequency), np.log(density))))
    band = (frequency >= FLICKER_LOW) & (frequency <= FLICKER_HIGH)
    excess = np.clip(density[band] - white, 0, None)
    flicker = float(np.trapezoid(excess, frequency[band]))
    return float(np.sqrt(white * window / 2 / current ** 2 + (window / abs(current)) ** 2 * flicker))


# RUN

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text, check=True):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    # The kit's .spiceinit finds its OSDI models through PDK, which a corner run need not set.
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    report = result.stdout + result.stderr
    if check and (result.returncode != 0 or re.search(
            r"^\s*Error|simulation\(s\) aborted|timestep too small|no such vector", report, re.M | re.I)):
        raise BlockNoiseError(f"ngspice failed on {name}.sp, see {name}.log")
    return report


def path_jitter(folder, name, header, netlist, cells, fixture, paths):
    """Jitter of each path of one fixture, s rms, from one transient and one noise deck."""
    lines, start, stop = fixture
    nodes = []
    for stages in paths.values():
        for stage in stages:
            nodes += [node for node in stage.nodes if node not in nodes]
    top = [f"{name} noise", f".include {header}", f".include {netlist}", f".include {cells}", ""] + lines

    # TRANSIENT
    saved = " ".join(f"v({node})" for node in nodes)
    # At fast and -40 C Newton from zero fails on the detector's operating point ("trouble with node
    # ctl_in") and gmin and source stepping after it fail too, so the op starts with gmin stepping.
    tran = top + ["", ".options method=trap reltol=1e-4 noopiter", ".control", f"save {saved}",
                  f"tran 1p {stop:.4e} 0 5p", "set filetype=binary", f"write {name}_tran.raw {saved}",
                  ".endc", ".end"]
    ngspice(folder, f"{name}_tran", "\n".join(tran) + "\n")
    wave = deck.read_raw(Path(folder) / f"{name}_tran.raw")
    missing = [node for node in nodes if node not in wave]
    if missing:
        raise BlockNoiseError(f"{name}: no such nodes in the netlist: {missing}")

    # HOLDS AT EACH CROSSING
    plan = []
    for path, stages in paths.items():
        for stage, (at, slope, swing) in zip(stages, stage_edges(wave, stages, start, stop)):
            values = {node: float(np.interp(at, wave["time"], wave[node])) for node in stage.nodes}
            plan.append((path, stage, values, slope, swing))
    # Each op starts from the solution of the stage before it. At fast and -40 C a few held stages of
    # the TDC's start side fail to converge from there, gmin and source stepping included, and solve
    # from a fresh start; so a deck that fails at a stage is run again from that stage in a new deck,
    # and only a stage that fails as the first of a fresh deck stops the run.
    for index in range(len(plan)):
        (Path(folder) / f"{name}_stage{index}.txt").unlink(missing_ok=True)
    currents = {}
    first, deck_number = 0, 0
    while first < len(plan):
        commands = []
        for position, index in enumerate(range(first, len(plan))):
            path, stage, values, *_ = plan[index]
            commands += stage_commands(name, index, stage, values, nodes, 2 * position + 1)
        noise = top + [""] + hold_lines(nodes) + [
            "", "* KLU gives wrong .noise results, so this deck keeps the sparse solver. Newton from zero fails",
            "* on every held stage after its full iteration count, so each op starts with gmin stepping.",
            ".options sparse noopiter",
            ".control"] + commands + [".endc", ".end"]
        deck_name = f"{name}_noise" if deck_number == 0 else f"{name}_noise_from{first}"
        report = ngspice(folder, deck_name, "\n".join(noise) + "\n", check=False)
        solved = first
        for index in range(first, len(plan)):
            found = re.search(rf"^current{index} = (\S+)", report, re.M)
            if not found or not (Path(folder) / f"{name}_stage{index}.txt").is_file():
                break
            currents[index] = float(found.group(1))
            solved = index + 1
        if solved == first:
            raise BlockNoiseError(f"{name}: stage {first} ({plan[first][1].output}) gave no current or spectrum "
                                  f"from a fresh deck, see {deck_name}.log")
        first, deck_number = solved, deck_number + 1

    # JITTER
    result = {path: 0.0 for path in paths}
    stages = {}
    for index, (path, stage, values, slope, swing) in enumerate(plan):
        data = np.loadtxt(Path(folder) / f"{name}_stage{index}.txt", ndmin=2)
        jitter = stage_jitter(data[:, 0], data[:, 1] ** 2, currents[index], slope, swing)
        stages[f"{path} {stage.output}"] = jitter
        result[path] += jitter ** 2
    return {path: float(np.sqrt(value)) for path, value in result.items()}, stages


def measure(folder, header, netlist, vdd, swing):
    """Edge jitter of the PFD, the TDC line and the divider chain, s rms each, as the loop sees it.

    The PFD and the line add the jitter of both their paths; the divider gives its divided edge.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    text = Path(netlist).read_text()
    cells = write_kit_cells(folder, ["sg13g2_buf_1", "sg13g2_dfrbp_1"], text)
    # A drawn line is simulated from its flat extraction, which has no Xst0 instance.
    start_path, stop_path = tdc_path("start"), tdc_path("stop")
    if not re.search(r"^\s*xst0\s", text, re.M | re.I):
        start_path, stop_path = flattened(start_path), flattened(stop_path)
    detector, detector_stages = path_jitter(
        folder, "detector", header, netlist, cells, detector_fixture(vdd),
        {"refbuf": refbuf_path(), "up": pfd_path("up"), "dn": pfd_path("dn"), "start": start_path,
         "stop": stop_path})
    divider, divider_stages = path_jitter(folder, "divider", header, netlist, cells, divider_fixture(vdd, swing),
                                          {"divider": divider_path()})
    return {
        "refbuf": detector["refbuf"],
        "pfd": float(np.hypot(detector["up"], detector["dn"])),
        "tdc": float(np.hypot(detector["start"], detector["stop"])),
        "divider": divider["divider"],
        "stages": {**detector_stages, **divider_stages},
        "cpu": cpu_seconds() - start,
    }
