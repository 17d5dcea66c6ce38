import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
START = 6.0e-9                  # the bias and swing settle from the start to within 0.1 MHz at slow
SEGMENT = 3.6e-9                # one fine code: settling after its step, then the window
SETTLE = 1.8e-9                 # the swing overshoots by up to 0.7 MHz after a fine step
WINDOW_CYCLES = 4
COARSE_UNITS = 63
KNOWN_PORTS = (["vdd", "vss", "outp", "outn", "itail", "en"] + [f"a{k}" for k in range(4)]
               + [f"c{k}" for k in range(63)] + [f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)])


class DcoRunError(RuntimeError):
    pass


# CODES

def fine_lines(code):
    """fine_dec of a 9-bit code: f0..f4 binary, t0..t14 a thermometer of 32-LSB units."""
    if not 0 <= int(code) <= 511:
        raise DcoRunError(f"fine code {code} outside 0..511")
    code = int(code)
    lines = {f"f{k}": (code >> k) & 1 for k in range(5)}
    lines.update({f"t{k}": int((code >> 5) > k) for k in range(15)})
    return lines


def dco_ports():
    text = (ROOT / "circuits" / "dco.sp").read_text()
    match = re.search(r"^\.subckt\s+dco\s+(.*?)(?=^\*|^X|^C)", text, re.M | re.S)
    if not match:
        raise DcoRunError("no .subckt dco in circuits/dco.sp")
    ports = [word for word in match.group(1).replace("+", " ").split() if "=" not in word]
    unknown = [port for port in ports if port not in KNOWN_PORTS]
    if unknown:
        raise DcoRunError(f"dco ports without a connection here: {unknown}")
    return ports


# MEASUREMENT

def rising_crossings(time, wave):
    """Times where wave crosses zero upwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise DcoRunError("time and wave must be vectors of one length")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise DcoRunError("wave must be finite on increasing time")
    k = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    return time[k] - wave[k] * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def window_frequencies(crossings, windows, cycles=WINDOW_CYCLES):
    """Mean frequency over the first `cycles` periods that start inside each (start, stop) window."""
    crossings = np.asarray(crossings, dtype=float)
    result = []
    for start, stop in windows:
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size < cycles + 1:
            raise DcoRunError(f"only {inside.size} crossings between {start:.3e} and {stop:.3e} s")
        result.append(cycles / (inside[cycles] - inside[0]))
    return np.array(result)


# DECK

def header_at(run_dir, temperature):
    """The corner's header with its temperature replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\.temp\s", text, re.M):
        raise DcoRunError("the header sets no .temp")
    path = Path(run_dir) / f"header_{temperature:+.0f}C.spice".replace("+", "p").replace("-", "m")
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", text, flags=re.M))
    return path


def spice_init(run_dir):
    """The kit's .spiceinit beside the decks, one thread a run."""
    init = Path(run_dir) / ".spiceinit"
    if not init.is_file():
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit.is_file():
            raise DcoRunError(f"no such file: {kit}")
        init.write_text(kit.read_text() + "\nset num_threads=1\n")


def kit_cells(run_dir):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    from kit_cells import write_kit_cells
    return write_kit_cells(run_dir, ["sg13g2_buf_1"], Path(os.environ["SIGNOFF_NETLIST"]).read_text())


def fine_source(line, codes, vdd, edge=50e-12):
    """PWL of one fine line through the fine codes, one a segment after the start."""
    points = [(0.0, vdd * fine_lines(codes[0])[line])]
    for k, code in enumerate(codes[1:], start=1):
        at = START + k * SEGMENT
        before, after = points[-1][1], vdd * fine_lines(code)[line]
        points += [(at - edge / 2, before), (at + edge / 2, after)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck_text(name, header, cells, coarse, codes, tail_code, step, vdd):
    ports = dco_ports()
    nodes = []
    for port in ports:
        if port in ("vdd", "vss", "outp", "outn", "itail", "en"):
            nodes.append({"vss": "0"}.get(port, port))
        elif port.startswith("a"):
            nodes.append("high" if (tail_code >> int(port[1:])) & 1 else "low")
        elif port.startswith("c"):
            nodes.append("high" if int(port[1:]) < coarse else "low")
        else:
            nodes.append(port)
    fine = [f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)]
    sources = []
    for line in fine:
        sources += [f"v{line} {line}_src 0 PWL({fine_source(line, codes, vdd)})",
                    f"r{line} {line}_src {line}_in 50",
                    f"xb{line} {line} {line}_in vdd 0 sg13g2_buf_1"]
    stop = START + len(codes) * SEGMENT
    words, line, instance = ["xdco"] + nodes + ["dco"], "", []
    for word in words:
        if len(line) + len(word) > 95:
            instance.append(line.rstrip())
            line = "+ "
        line += word + " "
    instance.append(line.rstrip())
    middle = 0.567 * vdd
    return f"""dco runs: {name}
.include {header}
.include {os.environ['SIGNOFF_NETLIST']}
.include {cells}
.include {ROOT / 'circuits' / 'dco.sp'}
.include {ROOT / 'circuits' / 'div_chain.sp'}

* SUPPLY, ENABLE AND STATIC CODES
vdd vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en_in 50
xben en en_in vdd 0 sg13g2_buf_1
xbbias bias_en en_in vdd 0 sg13g2_buf_1
xbhigh high en_in vdd 0 sg13g2_buf_1
xblow low 0 vdd 0 sg13g2_buf_1

* FINE CODES
{chr(10).join(sources)}

* DCO WITH ITS LOADS
{chr(10).join(instance)}
cw_outp outp 0 15f   $ wire estimate, 60 um of Metal5 to the dividers
cw_outn outn 0 15f   $ wire estimate
xdiv vdd 0 outp outn low div icml ibuf_div div_chain
cw_div div 0 10f   $ wire estimate, divided clock to the detector
xclkbuf vdd 0 outp outn clk_out ibuf_out cml2cmos
cclk_out clk_out 0 200f
xbias vdd 0 bias_en itail icml ibuf_div ibuf_out bias

* START
* 0.09 V across the coil puts about the peak cycle current in it.
.ic v(outp)={middle + 0.045:.4f} v(outn)={middle - 0.045:.4f}
* Without the 1 Tohm shunts the operating point failed at a fine line in one band at slow. With
* KLU the operating point failed or stalled at -40 C in some bands (typ band 31, fast band 47), so
* these short runs use the default solver.
.options method=trap rshunt=1e12
.control
set num_threads=1
save v(outp) v(outn)
tran {step:.4e} {stop:.6e} 0 {step:.4e}
rusage trantime
let dco = v(outp) - v(outn)
set wr_singlescale
option numdgt=12
wrdata {name}.txt dco
.endc
.end
"""


def run_codes(run_dir, name, coarse, codes, temperature, step, tail_code=8):
    """Frequencies (Hz) of the DCO with its loads at one coarse code and each fine code in turn.

    step is the largest time step, as in the loop decks that the result is compared with.
    Returns the frequencies and the CPU seconds of the transient.
    """
    run_dir = Path(run_dir)
    if not 0 <= int(coarse) <= COARSE_UNITS or not 0 <= int(tail_code) <= 15:
        raise DcoRunError(f"coarse {coarse} or tail code {tail_code} out of range")
    if len(codes) < 1:
        raise DcoRunError("no fine codes")
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice_init(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text(name, header_at(run_dir, temperature), kit_cells(run_dir), int(coarse),
                              [int(code) for code in codes], int(tail_code), step, vdd))
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        raise DcoRunError(f"ngspice failed on {deck.name}, see {log}")
    cpu = re.search(r"Transient analysis time = ([0-9.eE+-]+)", text)
    if not cpu:
        raise DcoRunError(f"no transient analysis time in {log}")
    data = np.loadtxt(run_dir / f"{name}.txt", ndmin=2)
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    crossings = rising_crossings(data[keep, 0], data[keep, 1])
    windows = [(START + k * SEGMENT + SETTLE, START + (k + 1) * SEGMENT) for k in range(len(codes))]
    return window_frequencies(crossings, windows), float(cpu.group(1))
