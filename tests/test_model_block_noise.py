import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import block_noise as bn  # noqa: E402
import dco_noise  # noqa: E402


# ONE STAGE

def white_spectrum(level):
    frequency = np.geomspace(1e3, 1e10, 71)
    return frequency, np.full(frequency.size, level)


def test_white_noise_integrates_over_the_half_swing():
    # 100 uA into 10 fF swinging 1.2 V: 10 V/ns, 60 ps to half swing, S T / 2 = 3e-34 C^2
    frequency, density = white_spectrum(1e-23)
    jitter = bn.stage_jitter(frequency, density, 100e-6, 1e10, 1.2)
    assert jitter == pytest.approx(np.sqrt(1e-23 * 60e-12 / 2) / 100e-6, rel=1e-9)
    # Twice the current at the same slew halves the window's charge noise over twice the current
    assert bn.stage_jitter(frequency, density, 200e-6, 1e10, 1.2) == pytest.approx(jitter / 2, rel=1e-9)
    # Signs of the current and the slew do not matter, and a falling edge counts as a rising one
    assert bn.stage_jitter(frequency, density, -100e-6, -1e10, 1.2) == pytest.approx(jitter, rel=1e-9)


def test_flicker_moves_the_delay_with_the_current():
    frequency, density = white_spectrum(0.0)
    flicker = 1e-18 / frequency
    density = density + flicker
    jitter = bn.stage_jitter(frequency, density, 100e-6, 1e10, 1.2)
    expected = 60e-12 / 100e-6 * np.sqrt(1e-18 * np.log(bn.FLICKER_HIGH / bn.FLICKER_LOW))
    assert jitter == pytest.approx(expected, rel=0.02)


def test_a_stage_without_current_or_slew_fails():
    frequency, density = white_spectrum(1e-23)
    with pytest.raises(bn.BlockNoiseError):
        bn.stage_jitter(frequency, density, 0.0, 1e10, 1.2)
    with pytest.raises(bn.BlockNoiseError):
        bn.stage_jitter(frequency, density, 1e-4, 0.0, 1.2)


# EDGES OF A PATH

def ramp(time, at, rising, width=20e-12, vdd=1.2):
    value = np.clip((time - at) / width + 0.5, 0, 1) * vdd
    return value if rising else vdd - value


def test_stage_edges_follow_the_path_back_from_its_last_stage():
    time = np.arange(0, 20e-9, 1e-12)
    stages = [bn.Stage("a"), bn.Stage("b", ("a",)), bn.Stage("c", ("b",))]
    # a falls twice; only its fall before b's rise at 12.03 ns belongs to the edge of the second cycle
    wave = {"time": time,
            "a": np.minimum(ramp(time, 2e-9, False) + ramp(time, 7e-9, True), 1.2) * (time < 12e-9)
            + ramp(time, 12.01e-9, False) * (time >= 12e-9),
            "b": ramp(time, 12.03e-9, True),
            "c": ramp(time, 12.06e-9, False)}
    edges = bn.stage_edges(wave, stages, 10e-9, 14e-9)
    assert [round(at * 1e12) for at, _, _ in edges] == [12010, 12030, 12060]
    assert edges[0][1] < 0 < edges[1][1] and edges[2][1] < 0
    assert edges[1][2] == pytest.approx(1.2)


def test_a_path_whose_last_stage_never_switches_fails():
    time = np.arange(0, 5e-9, 1e-12)
    wave = {"time": time, "a": ramp(time, 1e-9, True), "b": np.full(time.size, 0.6)}
    with pytest.raises(bn.BlockNoiseError):
        bn.stage_edges(wave, [bn.Stage("a"), bn.Stage("b", ("a",))], 2e-9, 5e-9)


def test_paths_hold_every_gate_of_their_stages():
    for stages in (bn.pfd_path("up"), bn.pfd_path("dn"), bn.tdc_path("start"), bn.tdc_path("stop"),
                   bn.divider_path(), bn.refbuf_path()):
        assert all(stage.inputs for stage in stages)
        outputs = [stage.output for stage in stages]
        assert len(set(outputs)) == len(outputs)
    assert bn.tdc_path("start")[-1].output == "xtdc.xst4.data"
    assert bn.tdc_path("stop")[-1].output == "xtdc.xst4.ref"


# DCO KICKS

def test_kicks_step_through_the_cycle_with_alternating_signs():
    crossings = np.arange(10) * 0.3125e-9
    times, signs = dco_noise.kick_plan(crossings, 0.3125e-9, 16, 12)
    phases = (times - crossings[-1]) / 0.3125e-9 - 1 - 12 * np.arange(16)
    assert np.allclose(phases, np.arange(16) / 16)
    assert np.allclose(np.diff(times), 12.0625 * 0.3125e-9)
    assert list(signs[:4]) == [1, -1, 1, -1] and np.sum(signs) == 0


def test_kick_plans_that_cannot_work_fail():
    crossings = np.arange(10) * 0.3125e-9
    with pytest.raises(dco_noise.DcoNoiseError):
        dco_noise.kick_plan(crossings, 0.3125e-9, 15, 12)
    with pytest.raises(dco_noise.DcoNoiseError):
        dco_noise.kick_plan(crossings, 0.3125e-9, 16, 3)
