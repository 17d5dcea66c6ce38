#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BAND = re.compile(r"^band\s+(\d+)\s+fine0\s+(\S+)\s+fine511\s+(\S+)\s+GHz", re.M)


def run_folder(runs, bench, corner):
    """Newest run folder of a bench at a corner, from signoff sim or signoff run."""
    folders = sorted(runs.glob(f"*/spec/{bench}/{corner}"), key=lambda path: path.stat().st_mtime)
    if not folders:
        raise SystemExit(f"no run of bench {bench} at {corner} under {runs}")
    return folders[-1]


def simulate(bench, corner):
    subprocess.run(["signoff", "sim", "signoff/pll.toml", bench, "--corner", corner], cwd=ROOT, check=True)


# TUNING CURVES
def tuning_curves(runs, corners):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in corners:
        log = (run_folder(runs, "dco", corner) / "run.log").read_text()
        bands = np.array([[float(x) for x in match] for match in BAND.findall(log)])
        if bands.shape != (64, 3):
            raise SystemExit(f"dco run at {corner} gave {len(bands)} bands, not 64")
        line, = axis.plot(bands[:, 0], bands[:, 1], lw=1, label=f"{corner}, fine 0")
        axis.plot(bands[:, 0], bands[:, 2], lw=1, ls="--", color=line.get_color(), label=f"{corner}, fine 511")
    axis.axhspan(3.12, 3.28, color="0.85", zorder=0, label="3.12 to 3.28 GHz")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO tuning, schematic dco bench", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_curves.png")


# LOCK TRANSIENT
def lock_transient(runs):
    run = run_folder(runs, "loop", "typ")
    cycles = np.loadtxt(run / "step_cycles.dat")
    if cycles.ndim != 2 or cycles.shape[1] != 4:
        raise SystemExit("step_cycles.dat has the wrong shape")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(cycles[:, 0], cycles[:, 1], "o-", ms=3, label="transistors")
    # The loop bench prints the model's step run from the same state (loop.model_error_pct).
    found = re.search(r"^model phase error by cycle \(ps\): (.+)$", (run / "command.log").read_text(), re.M)
    if found:
        model = np.array([float(x) for x in found.group(1).split()])
        top.plot(np.arange(model.size), model, "s--", ms=3, label="loop model")
        top.legend(fontsize=7)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title("Transistor step run at typical (loop bench), schematic", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(cycles[:, 0], cycles[:, 2], "o-", ms=3, label="fine code")
    twin = bottom.twinx()
    twin.step(cycles[:, 0], cycles[:, 3] > 0.5, where="post", color="tab:red", label="lock")
    twin.set_yticks([0, 1])
    twin.set_ylabel("lock", color="tab:red")
    bottom.set_xlabel("reference cycle after release")
    bottom.set_ylabel("fine code")
    bottom.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    # With a folder argument the plots are drawn from the runs under it (for example the
    # build/signoff of a finished signoff run), else the benches are run first; a second argument
    # "lock" redraws the lock transient alone.
    if len(sys.argv) > 1:
        runs = Path(sys.argv[1]).resolve()
    else:
        runs = ROOT / "build" / "signoff"
        for corner in ("typ", "slow", "fast"):
            simulate("dco", corner)
        simulate("loop", "typ")
    if len(sys.argv) > 2 and sys.argv[2] == "lock":
        lock_transient(runs)
    else:
        tuning_curves(runs, ("typ", "slow", "fast"))
        lock_transient(runs)
