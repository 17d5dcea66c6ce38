import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_measure as tm
import tdc_transfer

VDD = 1.2
STEP = 6e-12
ZERO = 1.5e-12
PERIOD = 10e-9


def ideal_word(delay, step=STEP, zero=ZERO):
    """Arbiter k reads 1 when the divided edge is later than zero + (k - 4) steps."""
    return np.array([delay > zero + (k - tm.ZERO_ARBITER) * step for k in range(tm.ARBITERS)])


# RAW FILES

def write_raw(path, names, table, points=None, binary=True):
    table = np.asarray(table, dtype="<f8")
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else table.shape[0]}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    text = "\n".join(header) + "\n" + ("Binary:\n" if binary else "Values:\n")
    Path(path).write_bytes(text.encode() + table.tobytes())


def test_raw_file_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([time, 2 * time, -time])
    write_raw(tmp_path / "a.raw", ["time", "v(ref)", "xtdc.clr_b"], table)
    waves = tm.read_raw(tmp_path / "a.raw")
    assert set(waves) == {"time", "ref", "xtdc.clr_b"}
    assert np.allclose(waves["ref"], 2 * time)
    assert np.allclose(waves["xtdc.clr_b"], -time)


def test_raw_file_rejects_garbled_input(tmp_path):
    table = np.column_stack([np.linspace(0, 1, 5), np.ones(5)])
    write_raw(tmp_path / "ascii.raw", ["time", "v(a)"], table, binary=False)
    with pytest.raises(tm.MeasureError):
        tm.read_raw(tmp_path / "ascii.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], table, points=6)
    with pytest.raises(tm.MeasureError):
        tm.read_raw(tmp_path / "short.raw")
    with pytest.raises(FileNotFoundError):
        tm.read_raw(tmp_path / "none.raw")


# EDGES

def test_crossings_known_edges_and_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1e-9) & (time < 3e-9), VDD, 0.0)
    assert np.allclose(tm.crossings(time, wave, VDD / 2, rising=True), [1e-9], atol=2e-12)
    assert np.allclose(tm.crossings(time, wave, VDD / 2, rising=False), [3e-9], atol=2e-12)
    assert np.allclose(tm.crossings(time, wave, VDD / 2, rising=None), [1e-9, 3e-9], atol=2e-12)


def test_crossings_reject_garbled_waveforms():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(tm.MeasureError):
        tm.crossings(time, np.full(11, np.nan), 0.6)
    with pytest.raises(tm.MeasureError):
        tm.crossings(time[::-1], np.zeros(11), 0.6)
    with pytest.raises(tm.MeasureError):
        tm.crossings(time, np.zeros(10), 0.6)


# CONVERSIONS

def synthetic_run(delays, hold=1.2e-9, release=3.0e-9, step=STEP):
    """Waveforms of a line with a known transfer, a clear hold and a clear release after clk_ctl."""
    edge = 20e-12
    cycles = len(delays)
    time = np.arange(0, (cycles + 1) * PERIOD + 3e-9, 5e-12)

    def wave(intervals):
        points = [(0.0, 0.0)]
        for start, stop in intervals:
            points += [(start - edge / 2, 0.0), (start + edge / 2, VDD), (stop - edge / 2, VDD), (stop + edge / 2, 0.0)]
        points.append((time[-1] + 1e-9, 0.0))
        t, v = zip(*points)
        return np.interp(time, t, v)

    refs = 1e-9 + PERIOD * np.arange(cycles + 1)
    clocks = refs + PERIOD / 2
    waves = {"time": time}
    waves["ref"] = wave([(r, r + PERIOD / 2) for r in refs])
    waves["div"] = wave([(r + d, r + d + 3e-9) for r, d in zip(refs, delays)])
    waves["clk_ctl"] = wave([(c, c + PERIOD / 2 - 0.1e-9) for c in clocks])
    waves["clr_b"] = VDD - wave([(c + hold, c + release) for c in clocks[:cycles]])
    for j in range(tm.ARBITERS):
        waves[f"q{j}"] = wave([(r + max(d, 0) + 0.5e-9, c + hold) for r, d, c in zip(refs, delays, clocks)
                               if ideal_word(d, step)[j]])
    waves["done"] = wave([(r + max(d, 0) + 0.6e-9, c + hold) for r, d, c in zip(refs, delays, clocks)])
    waves["up_hold"] = wave([(r + 0.3e-9, c + hold) for r, c in zip(refs, clocks)])
    return waves, refs


def test_conversions_read_input_word_hold_and_margin():
    delays = [-40e-12, -3e-12, 0.0, 2e-12, 9e-12, 40e-12]
    waves, refs = synthetic_run(delays, hold=1.2e-9, release=3.0e-9)
    records = tm.conversions(waves, VDD, len(delays))
    assert [record["input"] for record in records] == pytest.approx(delays, abs=1e-12)
    assert [record["ones"] for record in records] == [0, 4, 4, 5, 6, 10]
    assert all(record["done"] for record in records)
    assert [record["hold"] for record in records] == pytest.approx([1.2e-9] * 6, abs=10e-12)
    # the clear ends 3 ns after clk_ctl, 2 ns before the next reference edge
    assert [record["margin"] for record in records] == pytest.approx([2.0e-9] * 6, abs=10e-12)


def test_conversions_flag_an_output_between_levels():
    delays = [-40e-12, 40e-12]
    waves, refs = synthetic_run(delays)
    assert all(record["settled"] for record in tm.conversions(waves, VDD, 2))
    capture = refs[1] + PERIOD / 2
    late = (waves["time"] > capture - 30e-12) & (waves["time"] < capture + 30e-12)
    waves["q9"][late] = VDD / 2
    records = tm.conversions(waves, VDD, 2)
    assert records[0]["settled"] and not records[1]["settled"]


def test_conversions_catch_swapped_edges_and_missing_vectors():
    delays = [-20e-12, 20e-12]
    waves, _ = synthetic_run(delays)
    swapped = dict(waves, ref=waves["div"], div=waves["ref"])
    with pytest.raises(tm.MeasureError):
        records = tm.conversions(swapped, VDD, len(delays))
        assert [record["input"] for record in records] == pytest.approx(delays, abs=1e-12)
    del waves["clr_b"]
    with pytest.raises(tm.MeasureError):
        tm.conversions(waves, VDD, len(delays))


def single_run(delay, thresholds=None, taps=True):
    """Waveforms of one restarted conversion: reference edge at 0.2 ns, no clk_ctl, taps per stage."""
    time = np.arange(0, 5.3e-9, 5e-12)
    ramp = 20e-12

    def step(at):
        return np.interp(time, [at - ramp / 2, at + ramp / 2], [0.0, VDD])

    waves = {"time": time, "ref": step(0.2e-9), "div": step(0.2e-9 + delay)}
    word = ideal_word(delay)
    for k in range(tm.ARBITERS):
        waves[f"q{k}"] = step(1.0e-9 + 0.1e-9 * k) if word[k] else np.zeros_like(time)
    waves["done"] = step(2.0e-9)
    waves["up_hold"] = step(0.6e-9)
    if taps:
        for k in range(tm.ARBITERS):
            residual = delay - (ZERO + (k - tm.ZERO_ARBITER) * STEP)
            waves[f"xst{k}.data"] = step(1.0e-9 + 0.1e-9 * k)
            waves[f"xst{k}.ref"] = step(1.0e-9 + 0.1e-9 * k + residual)
    return waves


def test_capture_reads_one_conversion_at_a_fixed_time():
    record = tm.capture(single_run(3e-12), VDD, 5.2e-9)
    assert record["input"] == pytest.approx(3e-12, abs=0.1e-12)
    assert record["ones"] == 5 and record["done"] and record["up_hold"] and record["settled"]
    assert record["hold"] is None and record["margin"] is None
    expected = 3e-12 - (ZERO + (np.arange(tm.ARBITERS) - tm.ZERO_ARBITER) * STEP)
    assert np.allclose(record["residuals"], expected, atol=0.1e-12)
    assert tm.capture(single_run(3e-12, taps=False), VDD, 5.2e-9)["residuals"] is None
    extracted = {name.replace(".", "_") if name.startswith("xst") else name: value
                 for name, value in single_run(3e-12).items()}
    assert np.allclose(tm.capture(extracted, VDD, 5.2e-9)["residuals"], expected, atol=0.1e-12)


def test_capture_flags_an_unsettled_output_and_an_early_read():
    waves = single_run(-20e-12)
    waves["q0"] = np.full_like(waves["time"], VDD / 2)
    assert not tm.capture(waves, VDD, 5.2e-9)["settled"]
    with pytest.raises(tm.MeasureError):
        tm.capture(waves, VDD, 0.1e-9)
    del waves["done"]
    with pytest.raises(tm.MeasureError):
        tm.capture(waves, VDD, 5.2e-9)


# RESTARTED CONVERSIONS

def test_conversion_sources_start_from_the_saved_state():
    sources = tdc_transfer.conversion_sources(-85e-12, VDD)
    points = {name: np.array([float(value) for value in text.split()]).reshape(-1, 2) for name, text in sources.items()}
    for name in ("ref", "div", "clk"):
        assert points[name][0, 0] == 0.0 and np.all(np.diff(points[name][:, 0]) > 0)
    assert points["ref"][0, 1] == 0.0 and points["ref"][-1, 1] == pytest.approx(VDD)
    assert points["div"][0, 1] == 0.0 and points["div"][-1, 1] == pytest.approx(VDD)
    assert points["clk"][0, 1] == pytest.approx(VDD) and points["clk"][-1, 1] == 0.0
    assert points["div"][1, 0] - points["ref"][1, 0] == pytest.approx(-85e-12)
    assert points["ref"][1, 0] + tdc_transfer.STATE_AT == pytest.approx(
        tdc_transfer.RESTART_EDGE - tdc_transfer.SOURCE_EDGE / 2)
    assert points["clk"][-1, 0] < points["ref"][1, 0] + tdc_transfer.SOURCE_EDGE


def test_initial_conditions_leave_out_model_and_driven_nodes():
    waves = {"time": np.array([0.0, 1e-9]), "xtdc.clr_b": np.array([0.0, 1.14]), "vtdc": np.array([0.0, 1.14]),
             "n.xref.xn0.nsg13_lv_nmos#gp": np.array([0.0, 0.5]), "i(vtdc)": np.array([0.0, -1e-3])}
    assert tdc_transfer.initial_conditions(waves) == ".ic v(xtdc.clr_b)=1.14"


def test_initial_conditions_at_a_time_of_the_state_run():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "xtdc.arm": np.array([0.0, 0.4, 1.2])}
    assert tdc_transfer.initial_conditions(waves, 0.5e-9) == ".ic v(xtdc.arm)=0.2"
    assert tdc_transfer.initial_conditions(waves, 2e-9) == ".ic v(xtdc.arm)=1.2"
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.initial_conditions(waves, 2.1e-9)


def test_convert_refuses_an_input_before_the_state(tmp_path):
    earliest = tdc_transfer.STATE_AT - tdc_transfer.RESTART_EDGE + tdc_transfer.SOURCE_EDGE / 2
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.convert({"folder": tmp_path, "vdd": VDD}, "t", [earliest - 1e-12], "")


def test_bisection_rejects_a_wrong_source_delay(monkeypatch, tmp_path):
    def fake_simulate(setup_, title, inputs):
        records = []
        for programmed in inputs:
            word = ideal_word(programmed)
            records.append({"programmed": programmed, "input": 2 * programmed, "bits": word, "ones": int(word.sum())})
        return records, None

    monkeypatch.setattr(tdc_transfer, "simulate", fake_simulate)
    grid, _ = fake_simulate(None, "grid", tdc_transfer.SAMPLE_GRID)
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.bisect({"folder": tmp_path}, grid, "t", len(grid))


@pytest.mark.parametrize("done, up_hold, ones, expected", [
    (True, False, 0, -9), (True, True, 5, 1), (True, False, 4, -1), (True, True, 10, 11),
    (False, True, 0, 11), (False, False, 0, -9), (False, True, 7, 11)])
def test_word_decodes_like_the_logic(done, up_hold, ones, expected):
    assert tm.word({"done": done, "up_hold": up_hold, "ones": ones}) == expected


def test_thermometer_finds_bubbles():
    assert tm.thermometer([1, 1, 1, 0, 0, 0, 0, 0, 0, 0])
    assert tm.thermometer([0] * 10)
    assert not tm.thermometer([1, 0, 1, 0, 0, 0, 0, 0, 0, 0])
    assert not tm.thermometer([0, 1, 1, 0, 0, 0, 0, 0, 0, 0])


# BRACKETS AND FIGURES

def test_brackets_hold_every_edge():
    inputs = np.arange(-40, 41, 1.0) * 1e-12
    words = np.array([ideal_word(x) for x in inputs])
    low, high = tm.brackets(inputs, words)
    edges = ZERO + (np.arange(tm.ARBITERS) - tm.ZERO_ARBITER) * STEP
    assert np.all(low < edges) and np.all(high >= edges)
    assert np.all(high - low <= 1.001e-12)


def test_brackets_reject_non_monotonic_arbiter_and_bad_shape():
    inputs = np.array([-10e-12, 0.0, 10e-12])
    words = np.array([ideal_word(x) for x in inputs])
    words[0, 0] = True
    words[2, 0] = False
    with pytest.raises(tm.MeasureError):
        tm.brackets(inputs, words)
    with pytest.raises(tm.MeasureError):
        tm.brackets(inputs, words[:, :9])


def test_next_inputs_halve_only_wide_brackets():
    low = np.array([0, 0, 10, 20, 30, 40, 50, 60, 70, 80]) * 1e-12
    high = low + np.array([10, 10, 0.4, 10, 10, 10, 10, 10, 10, 10]) * 1e-12
    wanted = tm.next_inputs(low, high, 0.5e-12)
    assert len(wanted) == 8          # arbiters 0 and 1 share a bracket, arbiter 2 is done
    assert wanted[0] == pytest.approx(5e-12)
    with pytest.raises(tm.MeasureError):
        tm.next_inputs(np.full(10, -np.inf), high, 0.5e-12)


def test_next_inputs_aim_at_predicted_edges_inside_the_bracket():
    low = np.array([0, 10, 20, 30, 40, 50, 60, 70, 80, 90]) * 1e-12
    high = low + np.array([10, 10, 10, 2, 10, 10, 10, 10, 10, 10]) * 1e-12
    predicted = low + np.array([3, 0.2, 9.9, 1, 30, np.nan, 5, 5, 5, 5]) * 1e-12
    wanted = tm.next_inputs(low, high, 1.25e-12, predicted)
    assert wanted[0] == pytest.approx(3e-12)                  # the prediction itself
    assert wanted[1] == pytest.approx(11.25e-12)              # kept one resolution inside
    assert wanted[2] == pytest.approx(28.75e-12)
    assert wanted[3] == pytest.approx(31e-12)                 # within twice the resolution: halved
    assert wanted[4] == pytest.approx(48.75e-12)              # outside the bracket: kept inside
    assert wanted[5] == pytest.approx(55e-12)                 # no prediction: halved


def residual_records(inputs, thresholds):
    edges = ZERO + (np.arange(tm.ARBITERS) - tm.ZERO_ARBITER) * STEP
    records = []
    for x in inputs:
        residual = x - edges + thresholds
        bits = residual > thresholds
        records.append({"programmed": x, "input": x, "bits": bits, "ones": int(bits.sum()), "residuals": residual})
    return records, edges


@pytest.mark.parametrize("shared", [-0.5e-12, -3e-12])
def test_predict_edges_find_the_shared_threshold(shared):
    thresholds = np.full(tm.ARBITERS, shared)
    _, edges = residual_records([], thresholds)
    inputs = list(tdc_transfer.SAMPLE_GRID) + list(edges - 0.4e-12) + list(edges + 0.4e-12)
    records, _ = residual_records(inputs, thresholds)
    low, high = tm.brackets(np.array(inputs), np.array([record["bits"] for record in records]))
    assert np.allclose(tm.predict_edges(records, low, high), edges, atol=0.1e-12)
    assert tm.predict_edges(records + [{"programmed": 0.0, "residuals": None}], low, high) is None


def test_guided_inputs_start_with_the_pilot_arbiters():
    thresholds = np.zeros(tm.ARBITERS)
    records, edges = residual_records(tdc_transfer.SAMPLE_GRID, thresholds)
    low, high = tm.brackets(np.array(tdc_transfer.SAMPLE_GRID), np.array([record["bits"] for record in records]))
    wanted = tm.guided_inputs(records, low, high, 1.25e-12)
    assert np.allclose(wanted, edges[list(tm.PILOT_ARBITERS)], atol=1e-12)
    closing, _ = residual_records([edges[k] + sign * 0.4e-12 for k in tm.PILOT_ARBITERS for sign in (-1, 1)], thresholds)
    records += closing
    low, high = tm.brackets(np.array([r["programmed"] for r in records]), np.array([r["bits"] for r in records]))
    assert len(tm.guided_inputs(records, low, high, 1.25e-12)) == tm.ARBITERS - len(tm.PILOT_ARBITERS)


def test_figures_of_a_known_line():
    edges = ZERO + (np.arange(tm.ARBITERS) - tm.ZERO_ARBITER) * STEP
    result = tm.figures(edges - 0.1e-12, edges + 0.1e-12)
    assert result["step_max"] == pytest.approx(STEP)
    assert result["step_min"] == pytest.approx(STEP)
    assert result["step_mean"] == pytest.approx(STEP)
    assert result["zero"] == pytest.approx(ZERO)
    assert result["range_low"] == pytest.approx(ZERO - 4 * STEP)
    assert result["range_high"] == pytest.approx(ZERO + 5 * STEP)
    assert result["resolution"] == pytest.approx(0.2e-12)
    assert result["monotonic"]


@pytest.mark.parametrize("wide", [0, 8])
def test_figures_pick_the_worst_bins_in_either_order(wide):
    bins = np.full(tm.ARBITERS - 1, 6e-12)
    bins[wide] = 14e-12
    bins[8 - wide] = 2.5e-12
    edges = np.concatenate([[0.0], np.cumsum(bins)])
    result = tm.figures(edges, edges)
    assert result["step_max"] == pytest.approx(14e-12)
    assert result["step_min"] == pytest.approx(2.5e-12)


def test_figures_flag_a_reversed_edge_and_reject_open_brackets():
    edges = np.arange(tm.ARBITERS) * 6e-12
    edges[6], edges[7] = edges[7], edges[6]
    assert not tm.figures(edges, edges)["monotonic"]
    low = np.arange(tm.ARBITERS) * 6e-12
    high = low.copy()
    high[3] = np.inf
    with pytest.raises(tm.MeasureError):
        tm.figures(low, high)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_and_margin_pick_the_least(order):
    records = [{"hold": h, "margin": m} for h, m in zip([1.3e-9, 1.05e-9, 1.2e-9], [2.1e-9, 1.9e-9, 1.4e-9])][::order]
    assert tm.worst_hold(records) == pytest.approx(1.05e-9)
    assert tm.worst_margin(records) == pytest.approx(1.4e-9)
    with pytest.raises(tm.MeasureError):
        tm.worst_hold(records + [{"hold": None, "margin": 1e-9}])
    with pytest.raises(tm.MeasureError):
        tm.worst_margin([])


def test_codes_seen():
    records = [{"ones": m} for m in [0, 5, 5, 10, 3]]
    assert tm.codes_seen(records) == [0, 3, 5, 10]


# BISECTION

def test_bisection_finds_known_edges(monkeypatch, tmp_path):
    step = 7.3e-12
    offset = 0.8e-12                 # divided edge at the PFD pins less the source delay

    def fake_simulate(setup_, title, inputs):
        records = []
        for programmed in inputs:
            delay = programmed + offset
            word = ideal_word(delay, step)
            records.append({"programmed": programmed, "input": delay, "bits": word, "ones": int(word.sum())})
        return records, None

    monkeypatch.setattr(tdc_transfer, "simulate", fake_simulate)
    grid, _ = fake_simulate(None, "grid", tdc_transfer.SAMPLE_GRID)
    low, high, records, count = tdc_transfer.bisect({"folder": tmp_path}, grid, "t", len(grid))
    result = tm.figures(low, high)
    expected = ZERO - offset + (np.arange(tm.ARBITERS) - tm.ZERO_ARBITER) * step
    assert np.allclose(result["edges"], expected, atol=0.4e-12)
    assert result["step_max"] == pytest.approx(step, abs=0.5e-12)
    assert result["zero"] == pytest.approx(ZERO - offset, abs=0.4e-12)
    assert result["resolution"] <= tdc_transfer.RESOLUTION
    assert count < 80


def test_guided_search_closes_every_edge_with_fewer_conversions(monkeypatch, tmp_path):
    rng = np.random.default_rng(7)
    thresholds = rng.normal(-0.4e-12, 0.9e-12, tm.ARBITERS)

    def fake_run(setup_, title, inputs):
        records, _ = residual_records(inputs, thresholds)
        return records, None

    counts = {}
    for guided in (False, True):
        grid, edges = residual_records(tdc_transfer.SAMPLE_GRID, thresholds)
        low, high, records, count = tdc_transfer.bisect({"folder": tmp_path}, grid, "t", len(grid),
                                                        tdc_transfer.SAMPLE_RESOLUTION, fake_run, guided=guided,
                                                        limit=tdc_transfer.SAMPLE_PASSES)
        assert np.all(low <= edges) and np.all(high > edges)
        assert np.all(high - low <= tdc_transfer.SAMPLE_RESOLUTION * (1 + 1e-9))
        counts[guided] = count
    assert counts[True] < counts[False]



# LATE SWEEP

def test_conversions_give_the_clear_end():
    waves, _ = synthetic_run([-20e-12, 20e-12, 3e-12], hold=1.2e-9, release=3.0e-9)
    records = tm.conversions(waves, VDD, 3)
    # the clear ends 3 ns after clk_ctl, which rises half a period after the reference edge
    assert tm.clear_end(records) * 1e12 == pytest.approx(8000, abs=10)
    records[1]["clear_end"] = None
    with pytest.raises(tm.MeasureError):
        tm.clear_end(records)


def pfd_run(delays, release):
    """up high from each reference edge until release after the later of the two edges."""
    time = np.arange(0, len(delays) * PERIOD + 1e-9, 5e-12)
    refs = 1e-9 + PERIOD * np.arange(len(delays))
    up = np.zeros_like(time)
    for ref, delay in zip(refs, delays):
        up[(time >= ref) & (time < ref + max(delay, 0.0) + release)] = VDD
    records = [{"reference": ref, "input": delay} for ref, delay in zip(refs, delays)]
    return {"time": time, "up": up, "ref": up, "div": up, "done": up, "up_hold": up,
            **{f"q{k}": up for k in range(tm.ARBITERS)}}, records


def test_pfd_release_times_up_from_the_divided_edge():
    waves, records = pfd_run([-30e-12, 20e-12, 60e-12], 0.45e-9)
    assert tm.pfd_release(waves, VDD, records) * 1e12 == pytest.approx(450, abs=6)
    waves, records = pfd_run([-30e-12, 20e-12, 60e-12], 0.9e-9)
    assert tm.pfd_release(waves, VDD, records) * 1e12 == pytest.approx(900, abs=6)


def test_pfd_release_rejects_missing_input():
    waves, records = pfd_run([-30e-12, -10e-12], 0.45e-9)
    with pytest.raises(tm.MeasureError):
        tm.pfd_release(waves, VDD, records)
    waves, records = pfd_run([20e-12], 0.45e-9)
    del waves["up"]
    with pytest.raises(tm.MeasureError):
        tm.pfd_release(waves, VDD, records)
    waves, records = pfd_run([20e-12], 0.45e-9)
    waves["up"] = np.where(waves["time"] > 1e-9, VDD, 0.0)
    with pytest.raises(tm.MeasureError):
        tm.pfd_release(waves, VDD, records)


def test_late_inputs_cover_the_clear_finely():
    lags, window = tm.late_inputs(7.66e-9, 0.35e-9, 1e-9, 9.9e-9, 0.5e-9, 20e-12, 0.5e-9, 0.1e-9)
    lags = np.array(lags) * 1e12
    assert np.array(window) * 1e12 == pytest.approx([7160, 8160], abs=0.01)
    assert lags[0] == pytest.approx(1000, abs=0.01) and lags[-1] == pytest.approx(9900, abs=0.01)
    assert np.all(np.diff(lags) > 0)
    fine = lags[(lags >= 7160 - 0.01) & (lags <= 8160 + 0.01)]
    assert fine[0] == pytest.approx(7160, abs=0.01) and fine[-1] == pytest.approx(8160, abs=0.01)
    assert fine.size == 51 and np.diff(fine).max() <= 20 + 0.01
    assert np.diff(lags).max() <= 500 + 0.01
    # a PFD whose outputs stay high 0.9 ns moves the window's start to 0.1 ns before 7.66 - 0.9 ns
    _, window = tm.late_inputs(7.66e-9, 0.9e-9, 1e-9, 9.9e-9, 0.5e-9, 20e-12, 0.5e-9, 0.1e-9)
    assert window[0] * 1e12 == pytest.approx(6660, abs=0.01)


def test_late_inputs_reject_a_bad_sweep():
    with pytest.raises(tm.MeasureError):
        tm.late_inputs(12e-9, 0.45e-9, 1e-9, 9.9e-9, 0.5e-9, 20e-12, 0.5e-9, 0.1e-9)
    with pytest.raises(tm.MeasureError):
        tm.late_inputs(7.66e-9, 0.45e-9, 9.9e-9, 1e-9, 0.5e-9, 20e-12, 0.5e-9, 0.1e-9)
    with pytest.raises(tm.MeasureError):
        tm.late_inputs(7.66e-9, 0.45e-9, 1e-9, 9.9e-9, 20e-12, 0.5e-9, 0.5e-9, 0.1e-9)


@pytest.mark.parametrize("done, up_hold, bits, expected", [
    (False, True, "0000000000", True), (True, True, "1111111111", True), (True, True, "1111100000", True),
    (True, True, "1111000000", False), (False, False, "0000000000", False), (True, True, "0001111100", False),
    (False, True, "0010000000", False)])
def test_late_ok_needs_a_thermometer_code_and_the_reference_leading(done, up_hold, bits, expected):
    word = np.array([bit == "1" for bit in bits])
    record = {"done": done, "up_hold": up_hold, "bits": word, "ones": int(word.sum())}
    assert tm.late_ok(record) is expected


def test_late_sources_repeat_the_lag_a_cycle_apart():
    lag = 7.2e-9
    sources = tdc_transfer.late_sources(lag, VDD)
    points = {name: np.array([float(value) for value in text.split()]).reshape(-1, 2) for name, text in sources.items()}
    start = tdc_transfer.LATE_STATE_AT

    def rises(name):
        times, values = points[name][:, 0], points[name][:, 1]
        return [t for t, a, b in zip(times[1:], values[:-1], values[1:]) if b > a]

    assert np.allclose(np.array(rises("ref")) + start, [tdc_transfer.RESTART_EDGE + tdc_transfer.PERIOD + 0.05e-9])
    assert np.allclose(np.array(rises("div")) + start,
                       [tdc_transfer.RESTART_EDGE + lag + 0.05e-9, tdc_transfer.RESTART_EDGE + tdc_transfer.PERIOD + lag + 0.05e-9])
    assert np.allclose(np.array(rises("clk")) + start, [tdc_transfer.CAPTURE_AT + 0.05e-9])
    assert points["ref"][0, 1] == pytest.approx(VDD) and points["div"][0, 1] == 0.0


def test_late_group_refuses_a_lag_before_its_state(tmp_path):
    setup_ = {"folder": tmp_path, "vdd": VDD}
    earliest = tdc_transfer.LATE_STATE_AT - tdc_transfer.RESTART_EDGE + tdc_transfer.SOURCE_EDGE / 2
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.late_group(setup_, "t", [earliest - 1e-12], "", tdc_transfer.COARSE, tdc_transfer.LATE_STATE_AT)
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.late_group(setup_, "t", [7e-9], "", tdc_transfer.COARSE, tdc_transfer.LATE_STATE_AT - 1e-9)


# LINE ALONE

@pytest.mark.parametrize("delay", [-50e-12, 50e-12])
def test_gate_clear_follows_the_later_edge(delay):
    sources, _ = tdc_transfer.stimulus([delay], VDD)
    clear = np.array([float(value) for value in sources["clr"].split()]).reshape(-1, 2)
    falls = [t for t, a, b in zip(clear[1:, 0], clear[:-1, 1], clear[1:, 1]) if b < a]
    later = tdc_transfer.FIRST_EDGE + max(delay, 0.0)
    assert (falls[0] - later) * 1e12 == pytest.approx(tdc_transfer.GATE_RESET * 1e12 + 50, abs=0.01)
    restart = tdc_transfer.conversion_sources(delay, VDD)
    clear = np.array([float(value) for value in restart["clr"].split()]).reshape(-1, 2)
    falls = [t for t, a, b in zip(clear[1:, 0], clear[:-1, 1], clear[1:, 1]) if b < a]
    later = tdc_transfer.RESTART_EDGE + max(delay, 0.0) - tdc_transfer.STATE_AT
    assert (falls[0] - later) * 1e12 == pytest.approx(tdc_transfer.GATE_RESET * 1e12 + 50, abs=0.01)


def test_setup_refuses_an_unknown_front_end(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    with pytest.raises(tdc_transfer.BenchError):
        tdc_transfer.setup(tmp_path / "run", tmp_path / "h.spice", tmp_path / "n.spice", VDD, front="pll")
