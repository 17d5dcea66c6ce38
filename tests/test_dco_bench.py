import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amplitude  # noqa: E402
import dco  # noqa: E402

RESULTS = {"f_low_ghz": 2.91686, "f_high_ghz": 3.53471, "overlap_min_mhz": 51.4175, "fine_span_pct": 1.97289,
           "lsb_khz": 138.448, "power_core_mw": 4.20146, "swing_mid_v": 0.442268, "swing_min_v": 0.401245,
           "band_mid": 30, "tail_share_min": 0.934, "tail_v_min": 0.121}


def band_line(code, low="3.1", high="3.2"):
    return f"band {code} fine0 {low} fine511 {high} GHz, core 4.2 mW, swing 0.43 V a side"


def log(bands=dco.BANDS, results=RESULTS, extra=""):
    lines = ["Circuit: dco tuning range"] + [band_line(code) for code in range(bands)]
    lines += [f"result {name} = {value}" for name, value in results.items()]
    return "\n".join(lines) + "\n" + extra


def test_complete_log_gives_every_figure():
    bands, values = dco.read_results(log())
    assert len(bands) == dco.BANDS
    assert values == pytest.approx(RESULTS)


def test_missing_band_fails():
    with pytest.raises(amplitude.AmplitudeError, match="63 of 64 bands"):
        dco.read_results(log(bands=63))


def test_band_without_a_measurement_fails():
    text = log().replace(band_line(17), band_line(17, low="", high=""))
    with pytest.raises(amplitude.AmplitudeError, match="63 of 64 bands"):
        dco.read_results(text)


def test_failure_count_fails():
    with pytest.raises(amplitude.AmplitudeError, match="2 bands without"):
        dco.read_results(log(extra="dco: 2 bands without a full measurement\n"))


def test_missing_or_repeated_figure_fails():
    partial = {name: value for name, value in RESULTS.items() if name != "lsb_khz"}
    with pytest.raises(amplitude.AmplitudeError, match="lsb_khz"):
        dco.read_results(log(results=partial))
    with pytest.raises(amplitude.AmplitudeError, match="f_low_ghz"):
        dco.read_results(log(extra="result f_low_ghz = 2.9\n"))


# START-UP MEASUREMENT

F_HZ = 3.0e9
STEPS = 50


def growing_sine(growth, cycles=120, start_v=0.01, top_v=None):
    """Differential tank voltage whose envelope changes by growth a cycle, limited at top_v."""
    time = np.arange(cycles * STEPS + 1) / (STEPS * F_HZ)
    envelope = start_v * (1 + growth) ** (time * F_HZ)
    if top_v is not None:
        envelope = np.minimum(envelope, top_v)
    return time, envelope * np.sin(2 * np.pi * F_HZ * time + 0.3)


@pytest.mark.parametrize("growth", [0.03, 0.06, -0.02, 1.4])
def test_growth_per_cycle_of_a_known_envelope(growth):
    time, wave = growing_sine(growth, cycles=120 if growth < 1 else 12)
    assert dco.growth_per_cycle(dco.half_cycle_peaks(time, wave)) == pytest.approx(growth, rel=0.02, abs=0)


def test_growth_fit_ends_where_the_swing_is_no_longer_small():
    time, wave = growing_sine(0.05, cycles=200, top_v=0.8)
    assert dco.growth_per_cycle(dco.half_cycle_peaks(time, wave)) == pytest.approx(0.05, rel=0.02, abs=0)


def test_growth_needs_small_signal_cycles():
    time, wave = growing_sine(0.05, start_v=0.5)
    with pytest.raises(amplitude.AmplitudeError, match="small-signal half-cycles"):
        dco.growth_per_cycle(dco.half_cycle_peaks(time, wave))


def test_half_cycle_peaks_of_a_steady_sine():
    time, wave = growing_sine(0.0, cycles=40)
    peaks = dco.half_cycle_peaks(time, wave)
    assert peaks.size == 79
    assert peaks * 1e3 == pytest.approx(np.full(79, 10.0), rel=0.002, abs=0)


def test_rise_counts_cycles_before_the_detector_rises():
    time, wave = growing_sine(0.04, cycles=200)
    vdd = 1.14
    detector = np.where(time * F_HZ >= 150.5, vdd, 0.0) + np.where(time * F_HZ >= 170.5, -vdd, 0.0)
    assert dco.rise_cycles(time, wave, detector, vdd) == 150
    assert dco.rise_cycles(time, wave, np.zeros_like(time), vdd) is None
    with pytest.raises(amplitude.AmplitudeError, match="high at rest"):
        dco.rise_cycles(time, wave, np.full_like(time, vdd), vdd)


def test_rise_takes_the_rising_edge_of_the_detector():
    time, wave = growing_sine(0.04, cycles=200)
    vdd = 1.2
    detector = np.where((time * F_HZ >= 60.5) & (time * F_HZ < 90.5), vdd, 0.0)
    assert dco.rise_cycles(time, wave, detector, vdd) == 60


def test_garbled_waveforms_fail():
    time, wave = growing_sine(0.03)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(amplitude.AmplitudeError):
        dco.half_cycle_peaks(time, broken)
    with pytest.raises(amplitude.AmplitudeError):
        dco.half_cycle_peaks(time[:-1], wave)
    with pytest.raises(amplitude.AmplitudeError):
        dco.rise_cycles(time, wave, np.zeros(10), 1.2)


def test_band_frequency_follows_inverse_square():
    inverse = lambda units: 1 / (3.4e9 ** 2) + units * 1.2e-21
    probes = [inverse(16) ** -0.5, inverse(48) ** -0.5]
    for band in (0, 32, 63):
        assert dco.band_frequency(band, (16, 48), probes) / 1e6 == pytest.approx(inverse(band) ** -0.5 / 1e6,
                                                                                  abs=1e-3)
    assert dco.band_frequency(63, (48, 16), probes[::-1]) / 1e6 == pytest.approx(inverse(63) ** -0.5 / 1e6,
                                                                                  abs=1e-3)
    with pytest.raises(amplitude.AmplitudeError):
        dco.band_frequency(0, (16, 16), probes)


def test_waveform_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(amplitude.AmplitudeError, match="no waveform"):
        dco.read_columns(tmp_path / "absent.txt", 3)
    path = tmp_path / "short.txt"
    path.write_text("\n".join(f"{k}e-12 0.1" for k in range(200)) + "\n")
    with pytest.raises(amplitude.AmplitudeError, match="columns"):
        dco.read_columns(path, 3)
    path.write_text("0 0.1 0\n1e-12 garbled 0\n")
    with pytest.raises(amplitude.AmplitudeError):
        dco.read_columns(path, 3)
