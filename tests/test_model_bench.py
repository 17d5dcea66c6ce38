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
