#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amplitude  # noqa: E402
import spur_fft  # noqa: E402

UPDATE_NS = 10                  # one fine-code update every reference cycle
EDGE_PS = 50
STOP_NS = 85                    # spur_fft drops 5 ns and takes four 20 ns update periods
STEP_PS = 1.5625                # 200 steps a cycle at 3.2 GHz

# 255 has f0 .. f4 and t0 .. t6 high and 256 has t0 .. t7 high, so every update moves f0 .. f4 one
# way and t7 the other. Static lines share the fixture's drivers.
FALLING = ["f0", "f1", "f2", "f3", "f4"]
RISING = ["t7"]


def spur_deck(folder, header, netlist, band, tail_code):
    lines = amplitude.fixture(folder, f"dco reference spur, fine code 255 and 256 every {UPDATE_NS} ns, "
                              f"band {band}, tail code {tail_code}", header, netlist)
    update = UPDATE_NS * 1e-9
    edge = EDGE_PS * 1e-12
    lines += ["", "* FINE CODE UPDATES"]
    for name in FALLING:
        lines += [f"V{name} {name}s 0 pulse({{vdd}} 0 {update:.4e} {edge:.4e} {edge:.4e} {update - edge:.4e} "
                  f"{2 * update:.4e})"]
    for name in RISING:
        lines += [f"V{name} {name}s 0 pulse(0 {{vdd}} {update:.4e} {edge:.4e} {edge:.4e} {update - edge:.4e} "
                  f"{2 * update:.4e})"]
    for name in FALLING + RISING:
        lines += [f"R{name} {name}s {name}i 50", f"Xb{name} {name} {name}i vaux 0 sg13g2_buf_1"]

    fine = [name if name in FALLING + RISING else level
            for name, level in zip([f"f{k}" for k in range(5)] + [f"t{k}" for k in range(15)],
                                   amplitude.fine_levels(255))]
    lines += amplitude.dco_instance(amplitude.tail_levels(tail_code), amplitude.coarse_levels(band), fine)
    lines += amplitude.start_lines(0.09)
    step = STEP_PS * 1e-12
    lines += [
        ".save v(outp) v(outn)",
        "",
        ".control",
        f"tran {step:.4e} {STOP_NS * 1e-9:.4e} 0 {step:.4e}",
        "let vd = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {spur_fft.WAVEFORM_FILE} vd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise amplitude.AmplitudeError("missing environment: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    start = amplitude.cpu_seconds()
    band, _ = amplitude.sequencer_band(folder, header, netlist)
    search = amplitude.search(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), band=band)
    amplitude.report(search, sys.stderr)
    searched = amplitude.cpu_seconds()

    amplitude.ngspice(folder, "spur", spur_deck(folder, header, netlist, band, search.code))
    time, voltage = spur_fft.read_waveform(folder / spur_fft.WAVEFORM_FILE)
    lower, upper, carrier = spur_fft.sidebands_dbc(time, voltage)
    print(f"carrier at {carrier / 1e9:.4f} GHz, sidebands {lower:.2f} dBc below and {upper:.2f} dBc above",
          file=sys.stderr)
    print(f"tail_code = {search.code}")
    print(f"search_band = {band}")
    print(f"ref_spur_dbc = {max(lower, upper):.2f}")
    print(f"spur bench: {searched - start:.0f} CPU seconds in the band probes and amplitude search, "
          f"{amplitude.cpu_seconds() - searched:.0f} in the update run", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (amplitude.AmplitudeError, spur_fft.SpurError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
