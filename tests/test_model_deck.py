import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402

T = deck.PERIOD


# MULTITONE NOISE

def test_tones_carry_the_density_of_their_bins():
    noise = deck.Noise(tones=200, low=1e4, high=1e7)
    rng = np.random.default_rng(1)
    frequency, amplitude, phase = deck.tones(lambda f: 3.0 / f, noise, 1.0, rng)
    # Power of the tones: sum a^2 / 2 = integral of 3/f = 3 ln(1000)
    assert np.sum(amplitude ** 2) / 2 == pytest.approx(3 * np.log(1000), rel=1e-3)
    assert np.all((frequency > 1e4) & (frequency < 1e7))
    again = deck.tones(lambda f: 3.0 / f, noise, 1.0, np.random.default_rng(1))[2]
    assert np.array_equal(phase, again)


# RAW FILES

def write_raw(path, names, table):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype(np.float64).tobytes())


def test_read_raw_names_and_values(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2, -np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(err)", "v(x)"], table)
    wave = deck.read_raw(tmp_path / "a.raw")
    assert set(wave) == {"time", "err", "x"}
    assert np.array_equal(wave["err"], table[:, 1])
    assert np.array_equal(wave["x"], table[:, 2])


def test_read_raw_rejects_a_cut_file(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(err)"], table)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(deck.DeckError):
        deck.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("not a raw file")
    with pytest.raises(deck.DeckError):
        deck.read_raw(tmp_path / "c.raw")


# CYCLES

def synthetic_wave(points_per_cycle=4, cycles=6):
    """err holds 10 * k ps from reference edge k until the next edge, as the detector does."""
    time = np.sort(np.concatenate([np.linspace(0, cycles * T, cycles * points_per_cycle + 1),
                                   T * np.arange(1, cycles + 1) + T / 2 + 50e-12]))
    last = np.floor(time / T)
    wave = {"time": time, "err": 10.0 * last, "x": np.zeros_like(time), "freq": np.full_like(time, 3.2),
            "lock": np.zeros_like(time), "coarse": np.full_like(time, 0.3), "fine": 0.01 * last,
            "kp": np.full_like(time, 0.33), "ki": np.full_like(time, 0.33)}
    return wave


def test_cycles_take_each_edge_before_its_capture():
    run = deck.Run(name="t", stop=6 * T, tdc_edges=[], fit=deck.DcoFit(a0=1.0), logic=deck.Logic())
    result = deck.cycles(synthetic_wave(), run)
    assert np.allclose(result["error"] * 1e12, 10.0 * np.arange(1, 6))
    assert np.allclose(result["fine"], np.arange(1, 6))
    assert np.allclose(result["coarse"], 30)
    assert np.allclose(result["kp"], 33) and np.allclose(result["ki"], 33)


def test_cycles_fail_without_a_point_between_edge_and_capture():
    wave = synthetic_wave(points_per_cycle=1)
    wave = {key: value[[0, 2, 4, 6, 8, 10]] for key, value in wave.items()}
    run = deck.Run(name="t", stop=6 * T, tdc_edges=[], fit=deck.DcoFit(a0=1.0), logic=deck.Logic())
    with pytest.raises(deck.DeckError):
        deck.cycles(wave, run)


# VERILOG-A MODELS

def va_deck(delta):
    fit = deck.DcoFit(a0=(3.2 * (1 + delta)) ** -2)
    run = deck.Run(name="va", stop=100e-9, tdc_edges=[(k - 4) * 7e-12 for k in range(10)], fit=fit,
                   logic=deck.Logic())
    return f"""va known answers
.param vdd=1.2
{fit.model_line(1.2, run.start)}
{deck.tdc_line(run, 1.2)}
Vc coarse 0 0
Vf fine 0 0
Vt temp 0 0.27
Vfn fnoise 0 0
Vtn tnoise 0 0
Vr div_rst 0 PWL(0 1.2 15n 1.2 15.001n 0)
Vp pfd_rst_n 0 PWL(0 0 15n 0 15.001n 1.2)
Ve tdc_en 0 1.2
Ndco coarse fine temp div_rst fnoise tnoise x release freq div dco_fit
Ntdc x release freq tnoise pfd_rst_n tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done up err hold held tdc_fit
.ic v(x)=0 v(release)=0
.options method=gear reltol=1e-6
.control
pre_osdi dco_divided.osdi
pre_osdi tdc_phase.osdi
tran 10p 100n 0 20p
set filetype=binary
write va.raw x release err q4 q5 done up
.endc
.end
"""


@pytest.mark.parametrize("delta", [-1.5e-4, 1e-4])
def test_dco_and_detector_give_the_phase_of_a_known_offset(tmp_path, delta):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    deck.compile_models(tmp_path)
    (tmp_path / "va.sp").write_text(va_deck(delta))
    result = subprocess.run(["ngspice", "-b", "va.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    wave = deck.read_raw(tmp_path / "va.raw")
    time = wave["time"]

    # The excess time grows by delta of the elapsed time (ns)
    assert np.interp(90e-9, time, wave["x"]) == pytest.approx(delta * 90, rel=1e-6)

    # Edge j at 10 (j + 1) ns: theta = release - 15 ns - delta (10 + 10 j) ns, positive when the divided edge is late
    release = wave["release"][-1]
    for j in (1, 4, 7):
        at = 10e-9 * (j + 1) + 2e-9
        expected = (release - 15 - delta * (10 + 10 * j)) * 1e3
        assert np.interp(at, time, wave["err"]) == pytest.approx(expected, abs=0.02)

    # Arbiter 4 reads 1 above the zero of the line (e4 = 0) and arbiter 5 above one step (e5 = 7 ps)
    for at in 10e-9 * np.arange(2, 10) + 2e-9:
        theta = np.interp(at, time, wave["err"])
        assert (np.interp(at, time, wave["q4"]) > 1.1) == (theta > 0)
        assert (np.interp(at, time, wave["q5"]) > 1.1) == (theta > 7)
        assert np.interp(at, time, wave["done"]) > 1.1 and np.interp(at, time, wave["up"]) < 0.1


# OFFSET AND PROBES

def test_offset_and_probe_sources_give_their_values_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    noise = deck.Noise(fm_offset=-2.5e6, probes=((20e-9, 60e-9, 50e6, 0.3e-12), (60e-9, 100e-9, 25e6, 0.2e-12)))
    text = "\n".join(["probe sources", deck.noise_sources(noise), ".control", "tran 0.1n 120n 0 0.1n",
                      "wrdata probes.txt v(fnoise) v(tnoise)", ".endc", ".end"])
    (tmp_path / "probes.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "probes.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    table = np.loadtxt(tmp_path / "probes.txt")
    time, fnoise, tnoise = table[:, 0], table[:, 1], table[:, 3]
    assert np.allclose(fnoise, -2.5)                   # MHz
    expected = np.where((time > 20e-9) & (time < 60e-9), 0.3 * np.sin(2 * np.pi * 50e6 * (time - 20e-9)), 0.0)
    expected += np.where((time > 60e-9) & (time < 100e-9), 0.2 * np.sin(2 * np.pi * 25e6 * (time - 60e-9)), 0.0)
    away = np.min(np.abs(time[:, None] - np.array([20e-9, 60e-9, 100e-9])[None, :]), axis=1) > 0.2e-9
    assert np.max(np.abs(tnoise - expected)[away]) < 1e-6    # ps
    assert np.max(np.abs(tnoise)) == pytest.approx(0.3, rel=1e-3)


def test_a_probe_without_a_window_or_amplitude_fails():
    for probe in ((60e-9, 20e-9, 50e6, 0.3e-12), (0.0, 1e-6, 1e6, 0.0), (0.0, 1e-6, -1e6, 0.3e-12)):
        with pytest.raises(deck.DeckError):
            deck.noise_sources(deck.Noise(probes=(probe,)))
