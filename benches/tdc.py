#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_measure as tm  # noqa: E402
import tdc_transfer  # noqa: E402


def report(name, value):
    print(f"{name} = {value:.6g}")


def search(result):
    report("step_max_ps", result.step_max * 1e12)
    report("step_min_ps", result.step_min * 1e12)
    report("step_mean_ps", result.step * 1e12)
    report("zero_ps", result.zero * 1e12)
    report("edge_resolution_ps", result.resolution * 1e12)
    report("monotonic", int(result.monotonic))
    report("conversions", result.conversions)
    report("cpu_s", result.cpu)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise tdc_transfer.BenchError("SIGNOFF_DIR is not set")

    arguments = sys.argv[1:]
    if arguments not in ([], ["alone"]):
        raise tdc_transfer.BenchError(f"unknown arguments {arguments}")

    # LINE ALONE
    # The drawn line's own configuration has no PFD, so kit gates drive it and the edges are
    # searched as in a mismatch sample.
    if arguments == ["alone"]:
        result = tdc_transfer.sample(folder, front="gates")
        for k, edge in enumerate(result.edges):
            report(f"edge{k}_ps", edge * 1e12)
        search(result)
        return

    # MISMATCH SAMPLE
    # A sample needs only the code edges, so it skips the wide grid and the late edges.
    if os.environ.get("SIGNOFF_SEED"):
        search(tdc_transfer.sample(folder))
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
    report("late_failures", sum(not tm.late_ok(record) for record in result.late))
    report("late_inputs", len(result.late))
    report("late_clear_ns", result.late_clear * 1e9)
    report("late_release_ns", result.late_release * 1e9)
    report("late_cpu_s", result.late_cpu)
    report("late_seen_failures", sum(not tm.late_ok(record) for record in result.late if record["reference_seen"]))
    if result.late_swallowed is not None:
        report("late_swallowed_ns", result.late_swallowed * 1e9)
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
