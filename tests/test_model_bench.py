import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from deck import DcoFit  # noqa: E402


def test_calibrated_kp_is_0_07_over_g_in_sixty_fourths():
    assert bench.calibrated_kp(0.112) == pytest.approx(40 / 64)
    assert bench.calibrated_kp(0.056) == pytest.approx(80 / 64)
    assert bench.calibrated_kp(1e-4) == pytest.approx(255 / 64)


def test_operating_point_lands_on_the_target():
    fit = DcoFit(a0=0.0816, b0=6.0e-4, c0=-7.5e-6, a1=2e-5)
    for temperature in (-40.0, 27.0, 125.0):
        band, fine, lsb = bench.operating_point(fit, temperature)
        assert fit.frequency(band, fine, temperature) == pytest.approx(3.2e9, rel=2e-5)
        assert 100e3 < lsb < 150e3


def test_worst_lock_in_both_orders_and_with_a_failure():
    early = {"lock": 18e-6, "phase": 0.0}
    late = {"lock": 24e-6, "phase": 0.5}
    never = {"lock": float("nan"), "phase": 0.25}
    assert bench.worst_lock([early, late]) is late
    assert bench.worst_lock([late, early]) is late
    assert bench.worst_lock([early, never, late]) is never
    with pytest.raises(bench.BenchError):
        bench.worst_lock([])


def test_measure_dco_recovers_a_known_tank(tmp_path, monkeypatch):
    truth = DcoFit(a0=0.0816, a1=2.0e-6, a2=1.0e-9, b0=6.0e-4, b1=1.0e-8, c0=-7.5e-6, c1=-1.0e-10, d0=2.0e-9,
                   e0=-2.0e-8)
    coefficient = 0.06
    calls = []

    def run_codes(folder, name, band, codes, temperature, step, tail):
        calls.append((band, temperature, tuple(codes), step))
        true = truth.frequency(band, np.asarray(codes, dtype=float), temperature)
        return true * (1 - coefficient * (2 * np.pi * true * step) ** 2), 1.0

    monkeypatch.setattr(bench.dco_runs, "run_codes", run_codes)
    result = bench.measure_dco({"folder": tmp_path}, 8)
    assert result["trap"] == pytest.approx(coefficient, rel=1e-2)
    assert result["residual_max_lsb"] < 1e-3
    assert result["check_max_lsb"] < 1e-3
    assert bench.FIT_CODES in [codes for _, temperature, codes, _ in calls if temperature == 27.0]
    assert {temperature for _, temperature, _, _ in calls} == {-40.0, 27.0, 125.0}
    band, fine, _ = bench.operating_point(result["fit"], 27.0)
    assert abs(band - result["middle"]) <= 1


@pytest.mark.parametrize("failure, temperature", [
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", 27.0),
    ('doAnalyses: TRAN:  Timestep too small; time = 1.33674e-08, timestep = 7.8125e-24: trouble with node "vdd#branch"\n',
     125.0)])
def test_a_lost_time_step_is_repeated_once_with_a_lower_shunt(tmp_path, monkeypatch, failure, temperature):
    decks = []

    def run_codes(folder, name, band, codes, temperature, step, tail):
        text = bench.dco_runs.deck_text(name)
        decks.append(text)
        if "rshunt=1e12" in text:
            (tmp_path / f"{name}.log").write_text(failure)
            raise bench.dco_runs.DcoRunError("ngspice failed")
        return np.array([3.2e9]), 1.0

    monkeypatch.setattr(bench.dco_runs, "deck_text", lambda name: ".options method=trap rshunt=1e12 klu\n.end\n")
    monkeypatch.setattr(bench.dco_runs, "run_codes", run_codes)
    frequencies, _ = bench.run_codes(tmp_path, "c31", 31, (0,), temperature, 1e-12, 6)
    assert frequencies[0] == 3.2e9
    assert len(decks) == 2 and "rshunt=1e10 klu" in decks[1]
    assert "rshunt=1e12" in bench.dco_runs.deck_text("again")


def test_runs_at_minus_40_take_the_lower_shunt_from_the_start(tmp_path, monkeypatch):
    decks = []

    def run_codes(folder, name, band, codes, temperature, step, tail):
        decks.append(bench.dco_runs.deck_text(name))
        return np.array([3.2e9]), 1.0

    monkeypatch.setattr(bench.dco_runs, "deck_text", lambda name: ".options method=trap rshunt=1e12\n.end\n")
    monkeypatch.setattr(bench.dco_runs, "run_codes", run_codes)
    bench.run_codes(tmp_path, "c40", 40, (0,), -40.0, 1e-12, 3)
    bench.run_codes(tmp_path, "c32", 32, (0,), 27.0, 1e-12, 3)
    assert "rshunt=1e10" in decks[0] and "rshunt=1e12" in decks[1]
    assert "rshunt=1e12" in bench.dco_runs.deck_text("again")


def test_another_dco_failure_is_not_repeated(tmp_path, monkeypatch):
    def run_codes(folder, name, band, codes, temperature, step, tail):
        (tmp_path / f"{name}.log").write_text("only 3 crossings\n")
        raise bench.dco_runs.DcoRunError("ngspice failed")

    monkeypatch.setattr(bench.dco_runs, "run_codes", run_codes)
    with pytest.raises(bench.dco_runs.DcoRunError):
        bench.run_codes(tmp_path, "c31", 31, (0,), 27.0, 1e-12, 6)


@pytest.mark.parametrize("drift, start, end, landing", [
    (2e-5, -40.0, 125.0, 344), (2e-5, 125.0, -40.0, 168), (-2e-5, -40.0, 125.0, 168), (-2e-5, 125.0, -40.0, 344)])
def test_ramp_landing_sits_inside_the_threshold_that_the_drift_moves_toward(drift, start, end, landing):
    fit = DcoFit(a0=0.0816, b0=6.0e-4, c0=-7.5e-6, a1=drift)
    result = bench.ramp_landing(fit, start, end)
    assert result["landing"] == landing
    assert result["rising"] == (landing == 344)
    assert fit.frequency(result["band"], landing, start) + result["offset"] == pytest.approx(3.2e9, rel=1e-9)
    step = fit.frequency(result["band"], landing, start) - fit.frequency(result["band"] + 1, landing, start)
    assert abs(result["offset"]) <= 0.5 * abs(step) * 1.01
    assert abs(bench.lock_code(fit, result["band"], start) - landing) <= 0.5 * abs(step) / 125e3 * 1.5


def test_worse_ramp_in_both_orders():
    calm = {"slips": 0, "lock_held": 1, "peak": 5e-12, "coarse_moves": 2}
    rough = {"slips": 1, "lock_held": 0, "peak": 30e-12, "coarse_moves": 0}
    for ramps in ([calm, rough], [rough, calm]):
        assert bench.worse_ramp(ramps) == {"slips": 1, "lock_held": 0, "peak": 30e-12, "coarse_moves": 0}
    with pytest.raises(bench.BenchError):
        bench.worse_ramp([])


def test_probe_frequencies_sit_on_the_grid_around_the_bandwidth():
    assert bench.probe_frequencies(2.4e6) == [1.9e6, 3.0e6]
    assert bench.probe_frequencies(1.0e6) == [0.8e6, 1.25e6]


def test_locked_gain_uses_each_mode_record_and_its_register_scale():
    fit = DcoFit(a0=0.0816, b0=6.0e-4, c0=-7.5e-6)
    edges = 6e-12 * (np.arange(10) - 4)
    rng = np.random.default_rng(5)
    band, fine, _ = bench.operating_point(fit, 27.0)
    records = {mode: {"error": rng.normal(0.0, sigma, 40000), "kp": 28.0, "ki": 28.0, "band": band, "fine": fine}
               for mode, sigma in (("calibrated", 0.8e-12), ("reset", 1.6e-12), ("acquisition", 0.8e-12))}
    result = bench.locked_gain(records, fit, {"edges": edges, "step": 6e-12}, 27.0)
    shift = bench.loop.edge_shift(bench.dco_fit.fine_lsb(fit, band, fine, 27.0), bench.F_TARGET, 10e-9)
    # Far below a step only the zero edge counts: 2 phi(0) / sigma half-steps a second
    for mode, sigma in (("calibrated", 0.8e-12), ("reset", 1.6e-12)):
        assert result[f"g_{mode}"] / shift * 1e-12 == pytest.approx(2 / (sigma * 1e12 * np.sqrt(2 * np.pi)), rel=0.02)
    assert result["kp_calibrated"] == pytest.approx(28 / 64) and result["kp_acquisition"] == pytest.approx(4 * 28 / 64)
    assert result["modes"]["acquisition"].ki == pytest.approx(8 * 28 / 4096)
    assert result["bandwidth_acquisition"] > result["bandwidth_calibrated"] > result["bandwidth_reset"]
    records["reset"]["kp"] = 0.0
    with pytest.raises(bench.BenchError):
        bench.locked_gain(records, fit, {"edges": edges, "step": 6e-12}, 27.0)
    records["reset"] = {**records["calibrated"], "error": None}
    with pytest.raises(bench.describing.DescribingError):
        bench.locked_gain(records, fit, {"edges": edges, "step": 6e-12}, 27.0)
