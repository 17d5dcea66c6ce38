import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import spur_fft

CARRIER_HZ = 3.2137e9   # off any FFT bin, so the window scalloping is exercised
OFFSET_HZ = 100e6


def simulator_time(stop, seed=1):
    # Uneven steps of about 1.5 ps, as a transient with 200 points a cycle writes them.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.0e-12, 2.0e-12, int(stop / 1.5e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def phase_modulated(time, index):
    return 0.9 * np.sin(2 * np.pi * CARRIER_HZ * time + index * np.sin(2 * np.pi * OFFSET_HZ * time))


def three_tones(time, lower_dbc, upper_dbc):
    carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
    lower = 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (CARRIER_HZ - OFFSET_HZ) * time + 0.3)
    upper = 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (CARRIER_HZ + OFFSET_HZ) * time + 1.1)
    return 0.9 * (carrier + lower + upper)


def write_waveform(folder, time, voltage):
    path = Path(folder) / spur_fft.WAVEFORM_FILE
    with open(path, "w") as handle:
        handle.write("time vd\n")
        for t, v in zip(time, voltage):
            handle.write(f"{t:.12e} {v:.9e}\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "spur_fft.py")], env=environment,
                          capture_output=True, text=True)


# KNOWN SIDEBAND LEVEL

@pytest.mark.parametrize("index", [0.02, 0.004])
def test_phase_modulation_level(index):
    time = simulator_time(85e-9)
    lower, upper, carrier = spur_fft.sidebands_dbc(time, phase_modulated(time, index))
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    assert abs(carrier - CARRIER_HZ) < 10e6
    assert lower == pytest.approx(expected, abs=0.3)
    assert upper == pytest.approx(expected, abs=0.3)


def test_factor_of_two_in_index_is_seen():
    time = simulator_time(85e-9)
    single = max(spur_fft.sidebands_dbc(time, phase_modulated(time, 0.01))[:2])
    double = max(spur_fft.sidebands_dbc(time, phase_modulated(time, 0.02))[:2])
    assert double - single == pytest.approx(6.02, abs=0.3)


# LARGER SIDEBAND PICKED

@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-45.0, -60.0), (-60.0, -45.0)])
def test_unequal_sidebands_both_orders(lower_dbc, upper_dbc, tmp_path):
    time = simulator_time(85e-9)
    lower, upper, _ = spur_fft.sidebands_dbc(time, three_tones(time, lower_dbc, upper_dbc))
    assert lower == pytest.approx(lower_dbc, abs=0.3)
    assert upper == pytest.approx(upper_dbc, abs=0.3)

    write_waveform(tmp_path, time, three_tones(time, lower_dbc, upper_dbc))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [line for line in result.stdout.splitlines() if line.startswith("ref_spur_dbc = ")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(-45.0, abs=0.3)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ref_spur_dbc" not in result.stdout
    assert "no waveform file" in result.stderr


@pytest.mark.parametrize("content", [
    "time vd\n" + "0.0 0.1\n" * 5,
    "time vd\n" + "".join(f"{k * 1e-12:.6e} 0.1 0.2\n" for k in range(2000)),
    "time vd\n" + "".join(f"{k * 1e-12:.6e} {'nan' if k == 900 else '0.1'}\n" for k in range(2000)),
    "time vd\n" + "".join(f"{(k % 1000) * 1e-12:.6e} 0.1\n" for k in range(2000)),
    "time vd\n" + "".join(f"{k * 1e-12:.6e} 0.1\n" for k in range(1500)) + "Error: simulation aborted\n",
])
def test_garbled_file_fails(content, tmp_path):
    (tmp_path / spur_fft.WAVEFORM_FILE).write_text(content)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ref_spur_dbc" not in result.stdout
    assert result.stderr.startswith("spur_fft: ")


def test_short_record_fails():
    time = simulator_time(20e-9)
    with pytest.raises(spur_fft.SpurError, match="too few"):
        spur_fft.sidebands_dbc(time, phase_modulated(time, 0.02))
