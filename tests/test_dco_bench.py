import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import amplitude  # noqa: E402
import dco  # noqa: E402

RESULTS = {"f_low_ghz": 2.91686, "f_high_ghz": 3.53471, "overlap_min_mhz": 51.4175, "fine_span_pct": 1.97289,
           "lsb_khz": 138.448, "power_core_mw": 4.20146, "swing_mid_v": 0.442268, "swing_min_v": 0.401245,
           "band_mid": 30}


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
