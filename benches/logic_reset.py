#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMPILE_FLAGS = ["-g2012", "-Wno-sensitivity-entire-vector"]


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(top, benches, work, plusargs=()):
    """Compiles rtl/*.sv with the given benches in Icarus, runs them and returns the log."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "tb" / name) for name in benches]
    compiled = subprocess.run([tool("iverilog"), *COMPILE_FLAGS, "-s", top, "-o", str(image), *sources],
                              capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                         cwd=work)
    (work / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def figures(log, names):
    """The integer figures printed as 'name = value', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return found


def reset_unknown(work):
    log = simulate("pll_ctrl_reset_tb", ["pll_ctrl_reset_tb.sv"], work)
    return figures(log, ["reset_unknown"])["reset_unknown"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic_reset"))
    print(f"reset_unknown = {reset_unknown(work)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
