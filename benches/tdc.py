#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_measure as tm  # noqa: E402
import tdc_transfer  # noqa: E402


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise tdc_transfer.BenchError("SIGNOFF_DIR is not set")

    # MISMATCH SAMPLE
    # A sample needs only the code edges, so it skips the wide grid and the late edge.
    if os.environ.get("SIGNOFF_SEED"):
        result = tdc_transfer.sample(folder)
        report("step_max_ps", result.step_max * 1e12)
        report("step_min_ps", result.step_min * 1e12)
        report("step_mean_ps", result.step * 1e12)
        report("zero_ps", result.zero * 1e12)
        report("monotonic", int(result.monotonic))
        report("conversions", result.conversions)
        report("cpu_s", result.cpu)
        return

    # FULL LINE
    result = tdc_transfer.transfer(folder)
    for k, edge in enumerate(result.edges):
        report(f"edge{k}_ps", edge * 1e12)
    report("step_max_ps", result.step_max * 1e12)
    report("step_min_ps", result.step_min * 1e12)
    report("step_mean_ps", result.step * 1e12)
    report("zero_ps", result.zero * 1e12)
    report("range_low_ps", result.range_low * 1e12)
    report("range_high_ps", result.range_high * 1e12)
    report("edge_resolution_ps", result.resolution * 1e12)
    report("monotonic", int(result.monotonic))
    report("codes_reached", int(result.codes == list(range(tm.CODES))))
    report("codes_missing", tm.CODES - len(result.codes))
    report("done_ok", int(result.done_ok))
    report("late_sign_ok", int(result.late_sign_ok))
    report("late_rerun", int(result.late_rerun))
    report("hold_ns", result.hold * 1e9)
    report("clear_margin_ns", result.clear_margin * 1e9)
    report("power_uw", result.power * 1e6)
    report("conversions", result.conversions)
    report("cpu_s", result.cpu)


if __name__ == "__main__":
    try:
        main()
    except (tdc_transfer.BenchError, tm.MeasureError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
