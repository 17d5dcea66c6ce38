import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESULT = re.compile(r"^(\w+) failures = (\d+)$")
COMPILE_FLAGS = ["-g2012", "-Wno-sensitivity-entire-vector"]

sys.path.insert(0, str(ROOT / "benches"))
from logic_reset import BenchError, figures  # noqa: E402

BENCHES = [
    ("tdc_decode_tb", ["tdc_decode_tb.sv"]),
    ("loop_filter_tb", ["loop_filter_tb.sv"]),
    ("lock_detector_tb", ["lock_detector_tb.sv"]),
    ("band_search_tb", ["band_search_tb.sv"]),
    ("gain_cal_tb", ["gain_cal_tb.sv"]),
    ("drift_tracker_tb", ["drift_tracker_tb.sv"]),
    ("clock_monitor_tb", ["clock_monitor_tb.sv"]),
    ("pll_regs_tb", ["pll_regs_tb.sv"]),
    ("pll_ctrl_reset_tb", ["pll_ctrl_reset_tb.sv"]),
    ("pll_ctrl_cosim_tb", ["pll_ctrl_cosim.sv", "pll_ctrl_cosim_tb.sv"]),
]

# The preset of tests/cases/cosim_map.sp: codes 20 and 123 from reset, the fine code pinned,
# and a write on edge 6 that moves it to 321.
COSIM_PRESET = {
    "SkipWait": 1, "AmpBypass": 1, "BandBypass": 1, "RatioBypass": 1, "GainBypass": 1, "Pin": 1,
    "Coarse": 20, "Integrator": 123 * 4096, "Tail": 5,
    "WriteCycle": 6, "WriteAddr": 0x14, "WriteData": 321 * 4096,
}
COSIM_EXPECTED = {
    "coarse_count_early": 20, "coarse_weight_early": 210, "fine_early": 123, "fine_debug_early": 123,
    "fine_late": 321, "fine_debug_late": 321, "tail_late": 5, "word_late": 1,
    "enables_late": 23, "flags_late": 0, "state_late": 10,
}


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def compile_bench(top, sources, image, parameters=None):
    command = [tool("iverilog"), *COMPILE_FLAGS, "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [*map(str, RTL), *sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr


def run_bench(top, sources, work):
    image = work / f"{top}.vvp"
    compile_bench(top, [str(ROOT / "tb" / name) for name in sources], image)
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def failure_count(top, log):
    results = [RESULT.match(line) for line in log.splitlines()]
    results = [match for match in results if match and match.group(1) == top]
    assert len(results) == 1, f"{top} printed no failure count:\n{log}"
    return int(results[0].group(2))


def deck_values(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_rtl_present():
    names = {path.stem for path in RTL}
    assert {"pll_ctrl", "sequencer", "band_search", "loop_filter", "gain_cal", "drift_tracker",
            "lock_detector", "clock_monitor", "pll_regs", "tdc_decode", "coarse_decoder",
            "fine_decoder", "pll_sync"} <= names


@pytest.mark.parametrize("top,sources", BENCHES, ids=[top for top, _ in BENCHES])
def test_bench(top, sources, tmp_path):
    log = run_bench(top, sources, tmp_path)
    assert failure_count(top, log) == 0, log


def test_lint():
    linted = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "pll_ctrl",
                             *map(str, RTL)], capture_output=True, text=True)
    assert linted.returncode == 0, linted.stdout + linted.stderr
    assert "%Warning" not in linted.stderr + linted.stdout


def test_synthesis(tmp_path):
    netlist = tmp_path / "pll_ctrl.json"
    script = (f"read_slang {' '.join(map(str, RTL))} --top pll_ctrl; synth -top pll_ctrl -flatten; "
              f"check -assert; select -assert-none t:$dlatch t:$_DLATCH_*; write_json {netlist}")
    synthesised = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert synthesised.returncode == 0, synthesised.stdout + synthesised.stderr

    # Every output bit is driven by a flip-flop.
    module = json.loads(netlist.read_text())["modules"]["pll_ctrl"]
    flop_outputs = set()
    for cell in module["cells"].values():
        if "DFF" in cell["type"]:
            flop_outputs.update(bit for bit in cell["connections"]["Q"] if isinstance(bit, int))
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            driven = [bit in flop_outputs for bit in port["bits"]]
            assert all(driven), f"output {name} has bits not driven by a flip-flop"


def test_cosim_deck(tmp_path):
    compile_bench("pll_ctrl_cosim", [str(ROOT / "tb" / "pll_ctrl_cosim.sv")],
                  tmp_path / "pll_ctrl_cosim.vvp", COSIM_PRESET)
    shutil.copy(ROOT / "tests" / "cases" / "cosim_map.sp", tmp_path)
    ran = subprocess.run([tool("ngspice"), "-b", "cosim_map.sp"], capture_output=True, text=True,
                         cwd=tmp_path)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = deck_values(ran.stdout)
    for name, expected in COSIM_EXPECTED.items():
        assert name in values, f"the deck printed no {name}:\n{ran.stdout}"
        assert values[name] == pytest.approx(expected, abs=0.05), name


def test_failure_count_parser():
    assert failure_count("x_tb", "x_tb checks = 3\nx_tb failures = 2\n") == 2
    with pytest.raises(AssertionError):
        failure_count("x_tb", "x_tb checks = 3\n")
    with pytest.raises(AssertionError):
        failure_count("x_tb", "y_tb failures = 0\n")


def test_bench_figures():
    log = "case a: 3 checks, 0 failures\nfailures = 2\ncases = 14\nother = 5\n"
    assert figures(log, ["failures", "cases"]) == {"failures": 2, "cases": 14}
    with pytest.raises(BenchError):
        figures(log, ["failures", "monitor_ref_flag"])
    with pytest.raises(BenchError):
        figures("failures = two\n", ["failures"])
    with pytest.raises(BenchError):
        figures("failures = 0\nfailures = 1\n", ["failures"])
