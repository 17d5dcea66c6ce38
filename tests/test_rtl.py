import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESULT = re.compile(r"^(\w+) failures = (\d+)$")

BENCHES = [
    ("tdc_decode_tb", ["tdc_decode_tb.sv"]),
    ("loop_filter_tb", ["loop_filter_tb.sv"]),
    ("pll_ctrl_tb", ["pll_ctrl_tb.sv"]),
    ("pll_ctrl_cosim_tb", ["pll_ctrl_cosim.sv", "pll_ctrl_cosim_tb.sv"]),
]


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def run_bench(top, sources, work):
    image = work / f"{top}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, RTL),
         *(str(ROOT / "tb" / name) for name in sources)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def failure_count(top, log):
    results = [RESULT.match(line) for line in log.splitlines()]
    results = [match for match in results if match and match.group(1) == top]
    assert len(results) == 1, f"{top} printed no failure count:\n{log}"
    return int(results[0].group(2))


def test_rtl_present():
    names = {path.stem for path in RTL}
    assert {"tdc_decode", "loop_filter", "fine_decoder", "coarse_decoder",
            "lock_detector", "pll_ctrl"} <= names


@pytest.mark.parametrize("top,sources", BENCHES, ids=[top for top, _ in BENCHES])
def test_bench(top, sources, tmp_path):
    log = run_bench(top, sources, tmp_path)
    assert failure_count(top, log) == 0, log


def test_failure_count_parser():
    assert failure_count("x_tb", "x_tb checks = 3\nx_tb failures = 2\n") == 2
    with pytest.raises(AssertionError):
        failure_count("x_tb", "x_tb checks = 3\n")
    with pytest.raises(AssertionError):
        failure_count("x_tb", "y_tb failures = 0\n")
