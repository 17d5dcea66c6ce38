#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_reset import BenchError, figures, reset_unknown, simulate  # noqa: E402

FIGURES = ["failures", "cases", "monitor_freq_flag", "monitor_ref_flag"]


def system_bench(work):
    log = simulate("pll_ctrl_tb", ["pll_model.sv", "pll_ctrl_tb.sv"], work)
    for line in log.splitlines():
        if line.startswith("case ") or line.startswith("  "):
            print(line)
    return figures(log, FIGURES)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    start = time.process_time()
    unknown = reset_unknown(work / "reset")
    results = system_bench(work / "system")
    cpu = time.process_time() + sum(os.times()[2:4]) - start
    print(f"CPU time of both simulations: {cpu:.1f} s")
    print(f"reset_unknown = {unknown}")
    for name in FIGURES:
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
