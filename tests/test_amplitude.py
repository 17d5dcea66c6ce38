import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amplitude  # noqa: E402

VDD = 1.2


def detector_for(threshold, log):
    """A run_trial stand-in whose swing grows 20 mV a code from 0.30 V."""
    def run_trial(folder, header, netlist, code, vdd, band=amplitude.SEARCH_COARSE):
        log.append(code)
        swing = 0.30 + 0.02 * code
        high = swing >= threshold
        return amplitude.Trial(code, high, swing, 2.0 + 0.25 * code, 3.0 if high else -1.0, 1.0 if high else 0.0)
    return run_trial


# SUCCESSIVE APPROXIMATION

@pytest.mark.parametrize("threshold, trials, code", [
    (0.415, [8, 4, 6, 5], 6),       # 0.42 V at code 6 is the first swing at the threshold
    (0.505, [8, 12, 10, 11], 11),   # the result is 10, the last code below, plus one
    (0.29, [8, 4, 2, 1], 1),        # every trial high, the result is 0 and the code 1
    (0.70, [8, 12, 14, 15], 15),    # never reached, clamped at 15
])
def test_search_follows_the_sequencer(monkeypatch, threshold, trials, code):
    log = []
    monkeypatch.setattr(amplitude, "run_trial", detector_for(threshold, log))
    result = amplitude.search("unused", "unused", "unused", VDD)
    assert log == trials
    assert [trial.code for trial in result.trials] == trials
    assert result.code == code


def test_search_needs_a_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(amplitude, "run_trial", detector_for(0.4, []))
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.search("unused", "unused", "unused")


# CODE LINES

def test_tail_levels_put_the_lsb_first():
    assert amplitude.tail_levels(5) == ["high", "low", "high", "low"]
    assert amplitude.tail_levels(8) == ["low", "low", "low", "high"]
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.tail_levels(16)
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.tail_levels(-1)


def test_fine_levels_around_the_largest_carry():
    low255 = amplitude.fine_levels(255)
    assert low255[:5] == ["high"] * 5
    assert low255[5:] == ["high"] * 7 + ["low"] * 8
    high256 = amplitude.fine_levels(256)
    assert high256[:5] == ["low"] * 5
    assert high256[5:] == ["high"] * 8 + ["low"] * 7


def test_coarse_levels_count_units():
    levels = amplitude.coarse_levels(32)
    assert levels.count("high") == 32 and levels[31] == "high" and levels[32] == "low"


# DETECTOR WAVEFORM

def write_wave(path, points):
    path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in points))
    return path


def test_detector_rising_edge(tmp_path):
    points = [(k * 1e-11, 0.0 if k < 400 else VDD) for k in range(1000)]
    points[400] = (400e-11, VDD / 2 + 0.2)
    level, last = amplitude.read_detector(write_wave(tmp_path / "w.txt", points), VDD)
    assert level == pytest.approx(1.0)
    assert 3.99e-9 < last < 4.0e-9


def test_detector_last_edge_is_the_fall(tmp_path):
    points = [(k * 1e-11, VDD if 200 <= k < 600 else 0.0) for k in range(1000)]
    level, last = amplitude.read_detector(write_wave(tmp_path / "w.txt", points), VDD)
    assert level == pytest.approx(0.0)
    assert 5.99e-9 < last < 6.0e-9


def test_detector_that_never_moves(tmp_path):
    points = [(k * 1e-11, 0.0) for k in range(1000)]
    level, last = amplitude.read_detector(write_wave(tmp_path / "w.txt", points), VDD)
    assert level == 0.0 and last == -1.0


def test_detector_missing_or_short_file(tmp_path):
    with pytest.raises(amplitude.AmplitudeError, match="no detector waveform"):
        amplitude.read_detector(tmp_path / "none.txt", VDD)
    with pytest.raises(amplitude.AmplitudeError, match="only"):
        amplitude.read_detector(write_wave(tmp_path / "w.txt", [(0.0, 0.0), (1e-9, 1.2)]), VDD)


# PRINTED FIGURES

def test_figures_read_once_each():
    text = "swing_v = 0.43\ncurrent_ma = 3.4\n"
    assert amplitude.figures(text, ["swing_v", "current_ma"]) == {"swing_v": 0.43, "current_ma": 3.4}


@pytest.mark.parametrize("text", ["current_ma = 3.4\n", "swing_v = 0.43\nswing_v = 0.44\ncurrent_ma = 3.4\n",
                                  "swing_v = abc\ncurrent_ma = 3.4\n", "swing_v = \ncurrent_ma = 3.4\n"])
def test_figures_missing_repeated_or_garbled(text):
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.figures(text, ["swing_v", "current_ma"])


# BAND OF THE SEQUENCER

def tank(units):
    """Probe frequency of a tank whose 1/f^2 grows 0.0012 GHz^-2 a unit from 3.6 GHz."""
    return (3.6e9 ** -2 + 0.0012e-18 * units) ** -0.5


@pytest.mark.parametrize("target, band", [(3.2e9, 17), (3.3e9, 12), (2.0e9, 63), (4.0e9, 0)])
def test_target_band_in_both_probe_orders(target, band):
    assert amplitude.target_band((16, 48), (tank(16), tank(48)), target) == band
    assert amplitude.target_band((48, 16), (tank(48), tank(16)), target) == band


def test_target_band_rejects_a_bank_that_raises_the_frequency():
    with pytest.raises(amplitude.AmplitudeError, match="does not lower"):
        amplitude.target_band((16, 48), (tank(48), tank(16)))


@pytest.mark.parametrize("units, frequencies", [((16, 16), (3.3e9, 3.1e9)), ((16, 48), (3.3e9, 0.0)),
                                                ((16, 48), (float("nan"), 3.1e9))])
def test_target_band_rejects_unusable_probes(units, frequencies):
    with pytest.raises(amplitude.AmplitudeError):
        amplitude.target_band(units, frequencies)
