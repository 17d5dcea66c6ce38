#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_cells import KitCellError, write_kit_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "loop_behavioural.sp"
CIRCUITS = ROOT / "circuits"
LOCK_WINDOW = 16

MODELS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]


# SWAP ORDER
# renamed gives the stand-in port whose node a transistor port takes, and added
# gives a new node to a port that the stand-in lacks.
class Block:
    def __init__(self, name, instance, files, renamed=None, added=None, lines=()):
        self.name = name
        self.instance = instance
        self.files = files
        self.renamed = renamed or {}
        self.added = added or {}
        self.lines = lines


SWAPS = [
    Block("refbuf", "xrefbuf", ["refbuf.sp"]),
    Block("pfd", "xpfd", ["pfd.sp"], lines=["pfd_rst_n"]),
    Block("tdc_line", "xtdc", ["tdc_line.sp"], lines=["tdc_en"]),
    Block("bias", "xbias", ["bias.sp"], renamed={"ibuf_div": "ibuf"}, added={"ibuf_out": "ibias_out"},
          lines=["bias_en"]),
    Block("div_chain", "xdiv", ["cml_div2.sp", "cml2cmos.sp", "tspc_div2.sp", "div_chain.sp"],
          lines=["div_rst"]),
]

FIGURES = ["locked", "lock_time_ns", "cycles_count", "cycles_sign_ok", "missing_measures",
           "phase_error_first_ps", "phase_error_tenth_ps", "word_first", "word_last"]


class BenchError(RuntimeError):
    pass


# DECK TEXT
def cards(text):
    """Split a deck into cards, each with its continuation lines."""
    result = []
    for line in text.splitlines():
        if line.startswith("+") and result:
            result[-1] += "\n" + line
        else:
            result.append(line)
    return result


def tokens(card):
    return " ".join(line.lstrip("+") for line in card.splitlines()).split()


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


def subckt_ports(text, name):
    for card in cards(text):
        words = tokens(card)
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no .subckt {name}")


def find_card(deck, name):
    found = [k for k, card in enumerate(deck) if tokens(card)[:1] and tokens(card)[0].lower() == name]
    if len(found) != 1:
        raise BenchError(f"expected one card {name} in {BEHAVIOURAL.name}, found {len(found)}")
    return found[0]


def find_line(deck, line):
    found = [k for k, card in enumerate(deck) if card.strip() == line]
    if len(found) != 1:
        raise BenchError(f"expected one line '{line}' in {BEHAVIOURAL.name}, found {len(found)}")
    return found[0]


# SWAPS
def swap_instance(deck, text, block):
    """Transistor instance on the stand-in's nodes, after a check of both port lists."""
    index = find_card(deck, block.instance)
    words = tokens(deck[index])
    model = words[-1]
    stand_in = subckt_ports(text, model)
    nodes = dict(zip(stand_in, words[1:-1]))
    if len(nodes) != len(words) - 2:
        raise BenchError(f"{block.instance} has {len(words) - 2} nodes for the {len(stand_in)} ports of {model}")

    ports = subckt_ports((CIRCUITS / block.files[-1]).read_text(), block.name)
    used, wiring = set(), []
    for port in ports:
        if port in block.added:
            wiring.append(block.added[port])
            continue
        source = block.renamed.get(port, port)
        if source not in nodes:
            raise BenchError(f"port {port} of {block.name} has no counterpart in {model}")
        used.add(source)
        wiring.append(nodes[source])
    unused = [port for port in stand_in if port not in used]
    if unused:
        raise BenchError(f"ports {' '.join(unused)} of {model} are not on {block.name}")

    deck[index] = wrap([words[0]] + wiring + [block.name])


def buffer_line(deck, line, tie_high):
    """Send one logic line through a kit buffer, as the analog top does."""
    index = find_card(deck, "alogic_out")
    words = tokens(deck[index])
    if words.count(line) != 1:
        raise BenchError(f"logic line {line} not found once among the bridge outputs")
    driven = f"m{line}" if tie_high else f"l{line}"
    words[words.index(line)] = driven
    deck[index] = wrap(words)
    added = [f"xbuf_{line} {line} l{line} vdd 0 sg13g2_buf_1"]
    if tie_high:
        added.insert(0, f"v{line} l{line} 0 {{vdd}}")
    return added


def kit_cells(run_dir, files):
    """The kit cells that the swapped blocks use."""
    names = {"sg13g2_buf_1"}
    for name in files:
        names.update(re.findall(r"\bsg13g2_\w+", (CIRCUITS / name).read_text()))
    return write_kit_cells(run_dir, names)


def build_deck(run_dir, stage):
    text = BEHAVIOURAL.read_text()
    deck = cards(text)
    swapped = SWAPS[:stage]

    additions = []
    for block in swapped:
        swap_instance(deck, text, block)
        for line in block.lines:
            # The bias enable is tied high and the controller's own bias_en is only watched
            # (mbias_en). A dac_bridge output starts at 0 for its first 50 to 100 ps, which would
            # pull the bias enable low at the start of the run.
            additions += buffer_line(deck, line, tie_high=(line == "bias_en"))
        for port, node in block.added.items():
            if port == "ibuf_out":
                additions.append(f"Rbias_out {node} 0 1k   $ stands in for the clock buffer mirror input")

    files = [name for block in swapped for name in block.files]
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = ["", "* TYPICAL CORNER"]
    header += [f".lib {pdk / library} {section}" for library, section in MODELS]
    header += [".param vdd=1.2", ".param coil_scale=1.0", ".temp 27", ".option seed=1", ""]
    header += ["* TRANSISTOR BLOCKS", f".include {kit_cells(run_dir, files)}"]
    header += [f".include {CIRCUITS / name}" for name in files]

    loop = find_card(deck, "xbias") + 1
    if additions:
        deck[loop:loop] = ["", "* LOGIC LINES TO TRANSISTOR BLOCKS"] + additions
    deck[0] = f"backbeat-tank swap loop, stage {stage}: " + (
        " ".join(block.name for block in swapped) + " on transistors" if swapped else "all behavioural")
    deck[1:1] = header

    waves = find_line(deck, "rusage tranpoints") + 1
    deck[waves:waves] = ["", "* WAVEFORMS FOR DIAGNOSIS", "set wr_singlescale", "set wr_vecnames",
                         "wrdata loop_swap_waves.dat v(ref) v(div) v(up) v(dn) v(clk_ctl) v(lock) v(outp)"]

    if any(block.name == "bias" for block in swapped):
        # The beta multiplier also has a solution at zero current. With its enable on a source the
        # operating point finds 100 uA, and this check fails the run if the bias ever drops.
        check = find_line(deck, "rusage trantime") + 1
        deck[check:check] = ["let bias_out_min_ua = -1",
                             "meas tran bias_out_min_ua min v(ibias_out) from=0 to=680n > /dev/null",
                             "let bias_out_min_ua = bias_out_min_ua*1e3",
                             'echo "bias_out_min_ua = $&bias_out_min_ua"']

    path = run_dir / f"loop_swap_{stage}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


# RUN
def compile_logic(run_dir):
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", f"-Ppll_ctrl_cosim.LockWindow={LOCK_WINDOW}",
               "-o", str(run_dir / "pll_ctrl_cosim.vvp")]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command += [str(ROOT / "tb" / "pll_ctrl_cosim.sv")]
    subprocess.run(command, check=True, cwd=ROOT)


def run_ngspice(run_dir, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # A measure that finds no crossing prints an error and leaves the deck's placeholder,
    # which the figures then report, so only other errors stop the run here.
    if result.returncode != 0 or re.search(r"^\s*Error(?!: measure)|simulation\(s\) aborted|timestep too small",
                                           text, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text


def figures(text):
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"the deck printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"{name} = {match.group(1)} is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    cpu = re.search(r"^Transient analysis time = ([0-9.eE+-]+)", text, re.M)
    if not cpu:
        raise BenchError("ngspice printed no transient analysis time")
    values["cpu_s"] = float(cpu.group(1))
    bias = re.search(r"^bias_out_min_ua = (\S+)\s*$", text, re.M)
    if bias:
        values["bias_out_min_ua"] = float(bias.group(1))
    return values


def main():
    parser = argparse.ArgumentParser(description="behavioural loop with the first blocks on transistors")
    parser.add_argument("stage", type=int, choices=range(len(SWAPS) + 1))
    parser.add_argument("run_dir", type=Path)
    arguments = parser.parse_args()
    stage, run_dir = arguments.stage, arguments.run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", run_dir)
    compile_logic(run_dir)
    deck = build_deck(run_dir, stage)
    values = figures(run_ngspice(run_dir, deck))

    print(f"stage = {stage}")
    print(f"locked = {values['locked']:.0f}")
    if values["lock_time_ns"] > 0:
        print(f"lock_time_ns = {values['lock_time_ns']:.1f}")
    if values["missing_measures"] == 0:
        print(f"cycles_count = {values['cycles_count']:.0f}")
        print(f"cycles_sign_ok = {values['cycles_sign_ok']:.0f}")
        print(f"phase_error_first_ps = {values['phase_error_first_ps']:.2f}")
        print(f"phase_error_tenth_ps = {values['phase_error_tenth_ps']:.2f}")
        print(f"word_first = {values['word_first']:.0f}")
        print(f"word_last = {values['word_last']:.0f}")
    print(f"cpu_s = {values['cpu_s']:.1f}")

    problems = []
    if any(block.name == "bias" for block in SWAPS[:stage]):
        if values.get("bias_out_min_ua", -1) < 0:
            problems.append("the deck printed no bias_out_min_ua")
        else:
            print(f"bias_out_min_ua = {values['bias_out_min_ua']:.1f}")
            if values["bias_out_min_ua"] < 50:
                problems.append("the transistor bias fell below half its 100 uA output during the run")
    if values["missing_measures"] != 0:
        problems.append(f"{values['missing_measures']:.0f} edge or code measures missing, "
                        "so no count, sign or phase figure is given")
    if values["lock_time_ns"] <= 0:
        problems.append("the lock flag never rose, so no lock time is given")
    if values["locked"] != 1:
        problems.append("the loop did not hold lock")
    elif values["missing_measures"] == 0 and (values["cycles_count"] != 32 or values["cycles_sign_ok"] != 1):
        problems.append("the count or the sign of the first cycles is wrong")
    if problems:
        raise BenchError(f"stage {stage}: " + "; ".join(problems) + f" (see {deck.with_suffix('.log')})")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KitCellError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"loop swap failed: {error}", file=sys.stderr)
        sys.exit(1)
