import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import isf  # noqa: E402

# SYNTHETIC TANK
# A lossless 1 nH / 1 pF tank swinging 0.5 V, so qmax = 0.5 pC.
CAPACITANCE = 1e-12
INDUCTANCE = 1e-9
AMPLITUDE = 0.5
QMAX = CAPACITANCE * AMPLITUDE
OMEGA = 1 / math.sqrt(INDUCTANCE * CAPACITANCE)
PERIOD = 2 * math.pi / OMEGA
SPACING = 12                    # cycles between kicks
SETTLE = 4


def kick_schedule(bins=isf.BINS):
    return np.array([((k + 1) * SPACING + k / bins) * PERIOD for k in range(bins)])


def sampled(time_stop, waveform):
    time = np.arange(0, time_stop, PERIOD / 97)
    return time, waveform(time)


def lc_waveform(kick_times, charge):
    """Lossless LC kicked by charge/C on v, with the coil current untouched.

    The amplitude is put back to AMPLITUDE with the phase kept, SETTLE - 1 cycles
    after each kick, as an amplitude limiter with no AM-to-PM conversion would do.
    """
    segments = [(0.0, AMPLITUDE, 0.0)]
    for tau in kick_times:
        psi = OMEGA * tau + segments[-1][2]
        voltage = AMPLITUDE * math.sin(psi) + charge / CAPACITANCE
        current_term = AMPLITUDE * math.cos(psi)
        theta = math.atan2(voltage, current_term) - OMEGA * tau
        segments.append((tau, math.hypot(voltage, current_term), theta))
        segments.append((tau + (SETTLE - 1) * PERIOD, AMPLITUDE, theta))

    starts = np.array([segment[0] for segment in segments])
    amplitudes = np.array([segment[1] for segment in segments])
    thetas = np.array([segment[2] for segment in segments])

    def voltage(time):
        index = np.searchsorted(starts, time, side="right") - 1
        return amplitudes[index] * np.sin(OMEGA * time + thetas[index])

    return voltage


def prescribed_waveform(kick_times, charge, gamma_of, chirp=0.0, even=0.0):
    """Sine whose phase steps by Gamma(x) * charge / qmax at each kick.

    charge is one value or one for each kick. chirp (rad/s^2) lengthens the period steadily
    through the run, and even adds a step even * |charge| / qmax that keeps its sign when the
    charge changes sign.
    """
    def smooth_phase(time):
        return OMEGA * time - chirp * time ** 2

    charges = np.broadcast_to(np.asarray(charge, dtype=float), kick_times.shape)
    phase = 0.0
    steps = []
    for tau, q in zip(kick_times, charges):
        x = np.mod(smooth_phase(tau) + phase, 2 * math.pi)
        phase += gamma_of(x) * q / QMAX + even * abs(q) / QMAX
        steps.append(phase)
    steps = np.array(steps)

    def voltage(time):
        index = np.searchsorted(kick_times, time, side="right")
        offsets = np.concatenate(([0.0], steps))[index]
        return AMPLITUDE * np.sin(smooth_phase(time) + offsets)

    return voltage


def extract(kicked, reference, kick_times, delta_q, reference_kicked=False):
    stop = kick_times[-1] + SPACING * PERIOD
    time, v_kicked = sampled(stop, kicked)
    _, v_reference = sampled(stop, reference)
    crossings = isf.crossing_times(time, v_kicked)
    reference_crossings = isf.crossing_times(time, v_reference)
    steps = isf.phase_steps(crossings, kick_times, SETTLE, reference_crossings)
    if reference_kicked:
        x = isf.kick_phases(kick_times, crossings, reference_crossings)
    else:
        x = isf.kick_phases(kick_times, crossings)
    gamma = isf.isf_samples(steps, delta_q, QMAX)
    return x, gamma


# ISF OF A SINUSOID

@pytest.fixture(scope="module")
def lc_isf():
    kick_times = kick_schedule()
    charge = 0.002 * QMAX
    kicked = lc_waveform(kick_times, charge)
    reference = lc_waveform(kick_times, 0.0)
    return extract(kicked, reference, kick_times, charge)


def test_kick_phases_walk_once_round_the_cycle():
    kick_times = kick_schedule()
    time, voltage = sampled(kick_times[-1] + SPACING * PERIOD, lc_waveform(kick_times, 0.0))
    x = isf.kick_phases(kick_times, isf.crossing_times(time, voltage))
    expected = 2 * np.pi * np.arange(isf.BINS) / isf.BINS
    assert np.max(np.abs(np.angle(np.exp(1j * (x - expected))))) < 1e-4


def test_sinusoid_isf_is_cosine_point_by_point(lc_isf):
    x, gamma = lc_isf
    assert np.max(np.abs(gamma - np.cos(x))) < 0.01


def test_sinusoid_rms_and_dc(lc_isf):
    x, gamma = lc_isf
    grid, uniform = isf.resample_periodic(x, gamma)
    assert isf.gamma_rms(uniform) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert abs(isf.gamma_dc(uniform)) < 0.005


def test_plus_minus_kicks_share_the_step():
    kick_times = kick_schedule()
    charge = 0.002 * QMAX
    plus = lc_waveform(kick_times, charge)
    minus = lc_waveform(kick_times, -charge)
    x, gamma = extract(plus, minus, kick_times, 2 * charge, reference_kicked=True)
    assert np.max(np.abs(gamma - np.cos(x))) < 0.005


def test_negative_charge_gives_the_same_isf():
    kick_times = kick_schedule()
    charge = -0.002 * QMAX
    kicked = lc_waveform(kick_times, charge)
    reference = lc_waveform(kick_times, 0.0)
    x, gamma = extract(kicked, reference, kick_times, charge)
    assert np.max(np.abs(gamma - np.cos(x))) < 0.01


def test_single_run_without_reference():
    kick_times = kick_schedule()
    charge = 0.002 * QMAX
    time, voltage = sampled(kick_times[-1] + SPACING * PERIOD, lc_waveform(kick_times, charge))
    crossings = isf.crossing_times(time, voltage)
    steps = isf.phase_steps(crossings, kick_times, SETTLE)
    x = isf.kick_phases(kick_times, crossings)
    gamma = isf.isf_samples(steps, charge, QMAX)
    assert np.max(np.abs(gamma - np.cos(x))) < 0.01


def test_single_run_ignores_a_slow_drift_of_the_period():
    kick_times = kick_schedule()
    charge = 0.01 * QMAX
    stop = kick_times[-1] + SPACING * PERIOD

    # the period grows by 1e-4 through the run, a phase drift of about 12 kick steps
    chirp = 1e-4 * OMEGA / (2 * stop)
    time, voltage = sampled(stop, prescribed_waveform(kick_times, charge, np.cos, chirp))
    crossings = isf.crossing_times(time, voltage)
    steps = isf.phase_steps(crossings, kick_times, SETTLE)
    x = isf.kick_phases(kick_times, crossings)
    gamma = isf.isf_samples(steps, charge, QMAX)
    assert np.max(np.abs(gamma - np.cos(x))) < 0.01


# PRESCRIBED ISF WITH A DC PART

def shifted_gamma(x):
    return 0.2 + 0.5 * np.cos(x - 0.7)


def test_prescribed_isf_with_dc():
    kick_times = kick_schedule()
    charge = 0.01 * QMAX
    kicked = prescribed_waveform(kick_times, charge, shifted_gamma)
    reference = prescribed_waveform(kick_times, 0.0, shifted_gamma)
    x, gamma = extract(kicked, reference, kick_times, charge)
    assert np.max(np.abs(gamma - shifted_gamma(x))) < 0.005

    grid, uniform = isf.resample_periodic(x, gamma)
    assert isf.gamma_dc(uniform) == pytest.approx(0.2, abs=0.005)
    assert isf.gamma_rms(uniform) == pytest.approx(math.sqrt(0.2 ** 2 + 0.5 ** 2 / 2), rel=0.01)


# KICKS OF BOTH SIGNS

def single_run_isf(charges, even):
    kick_times = kick_schedule()
    stop = kick_times[-1] + SPACING * PERIOD
    time, voltage = sampled(stop, prescribed_waveform(kick_times, charges, shifted_gamma, even=even))
    crossings = isf.crossing_times(time, voltage)
    steps = isf.phase_steps(crossings, kick_times, SETTLE)
    x = isf.kick_phases(kick_times, crossings)
    return isf.resample_periodic(x, isf.isf_samples(steps, charges, QMAX))


def test_alternating_kicks_take_an_even_error_out_of_gamma_dc():
    charge = 0.01 * QMAX
    grid, plus_only = single_run_isf(charge, even=0.03)
    assert isf.gamma_dc(plus_only) == pytest.approx(0.23, abs=0.005)

    grid, both = single_run_isf(isf.alternating_charges(charge, isf.BINS), even=0.03)
    assert isf.gamma_dc(both) == pytest.approx(0.2, abs=0.005)
    assert isf.gamma_rms(both) == pytest.approx(math.sqrt(0.2 ** 2 + 0.5 ** 2 / 2), rel=0.01)


def test_alternating_charges_start_positive_and_alternate():
    charges = isf.alternating_charges(2e-15, 6)
    assert np.array_equal(np.sign(charges), [1, -1, 1, -1, 1, -1])
    assert np.all(np.abs(charges) == 2e-15)
    with pytest.raises(isf.IsfInputError):
        isf.alternating_charges(2e-15, 7)
    with pytest.raises(isf.IsfInputError):
        isf.alternating_charges(0.0, 6)


def test_signed_charges_give_the_same_isf_as_one_charge():
    steps = np.array([0.01, -0.02, 0.03, -0.04])
    same = isf.isf_samples(steps, 0.5, 1.0)
    signed = isf.isf_samples(steps * np.array([1, -1, 1, -1]), np.array([0.5, -0.5, 0.5, -0.5]), 1.0)
    assert np.allclose(same, signed)
    with pytest.raises(isf.IsfInputError):
        isf.isf_samples(steps, np.array([0.5, 0.0, 0.5, 0.5]), 1.0)
    with pytest.raises(isf.IsfInputError):
        isf.isf_samples(steps, np.array([0.5, 0.5]), 1.0)


def test_resample_keeps_uniform_samples():
    grid = 2 * np.pi * np.arange(isf.BINS) / isf.BINS
    values = np.sin(grid) + 0.1
    new_grid, resampled = isf.resample_periodic(grid[::-1], values[::-1])
    assert np.allclose(new_grid, grid)
    assert np.allclose(resampled, values)


# TANK CHARGE

def test_qmax_of_the_design_tank():
    # 1 nH at 3.2 GHz resonates with 2.474 pF, so one node has 4.947 pF to the virtual ground
    assert isf.qmax_single_ended(3.2e9, 1e-9, 0.45) == pytest.approx(2.2263e-12, rel=1e-3)


# EFFECTIVE ISF AND PHASE NOISE

def test_effective_isf_scales_by_the_largest_density_in_either_order():
    gamma = np.array([1.0, -0.5, 0.25, 0.8])
    rising = np.array([1e-22, 2e-22, 3e-22, 4e-22])
    expected = gamma * np.sqrt(rising / 4e-22)
    assert np.allclose(isf.effective_isf(gamma, rising), expected)
    assert np.allclose(isf.effective_isf(gamma[::-1], rising[::-1]), expected[::-1])


@pytest.mark.parametrize("offset, expected", [(1e5, -101.984), (1e6, -121.984), (1e7, -141.984)])
def test_white_phase_noise_of_a_sinusoid(offset, expected):
    # 0.5 * 1e-22 / (2 * (1e-12)^2 * (2 pi 1e6)^2) = 6.3326e-13, or -121.98 dBc/Hz, and 20 dB a decade
    grid = 2 * np.pi * np.arange(isf.BINS) / isf.BINS
    density = np.full(isf.BINS, 1e-22)
    assert isf.phase_noise_dbc(np.cos(grid), density, 1e-12, offset) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("offset, expected", [(2e5, -108.006 + 7.782), (1e6, -121.984 + 3.010),
                                              (5e6, -135.963 + 0.792)])
def test_total_phase_noise_adds_the_1f3_part_at_its_offset(offset, expected):
    # a 1 MHz 1/f^3 corner adds 10 log10(1 + 1 MHz / offset) to the white term at that offset
    grid = 2 * np.pi * np.arange(isf.BINS) / isf.BINS
    white = isf.phase_noise_dbc(np.cos(grid), np.full(isf.BINS, 1e-22), 1e-12, offset)
    assert isf.total_phase_noise_dbc(white, 1e6, offset) == pytest.approx(expected, abs=0.02)


def test_total_phase_noise_rejects_bad_input():
    with pytest.raises(isf.IsfInputError):
        isf.total_phase_noise_dbc(-120.0, -1e5, 1e6)
    with pytest.raises(isf.IsfInputError):
        isf.total_phase_noise_dbc(None, 1e5, 1e6)
    with pytest.raises(isf.IsfInputError):
        isf.total_phase_noise_dbc(-120.0, 1e5, 0.0)


def test_cyclostationary_phase_noise_takes_the_cycle_mean():
    # in2(x) = S (1 + cos 2x) gives mean(cos^2 x * in2) = 3/4 S, 1.76 dB above the stationary case
    grid = 2 * np.pi * np.arange(isf.BINS) / isf.BINS
    density = 1e-22 * (1 + np.cos(2 * grid))
    assert isf.phase_noise_dbc(np.cos(grid), density, 1e-12, 1e6) == pytest.approx(-120.223, abs=0.02)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 9, 121)
    density = 2e-22 * (1 + 2e5 / frequency)
    assert isf.flicker_corner(frequency, density, 2e-22) == pytest.approx(2e5, rel=0.01)


def test_corner_1f3_from_the_isf_ratio():
    assert isf.corner_1f3(2e5, 0.1, 0.5) == pytest.approx(8e3, rel=1e-9)
    assert isf.corner_1f3(2e5, -0.1, 0.5) == pytest.approx(8e3, rel=1e-9)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("bad", [None, [], [1.0, float("nan"), 2.0, 3.0], [[1.0, 2.0], [3.0, 4.0]], "abc"])
def test_gamma_statistics_reject_bad_input(bad):
    with pytest.raises(isf.IsfInputError):
        isf.gamma_rms(bad)
    with pytest.raises(isf.IsfInputError):
        isf.gamma_dc(bad)


def test_phase_noise_rejects_bad_input():
    gamma = np.cos(2 * np.pi * np.arange(isf.BINS) / isf.BINS)
    density = np.full(isf.BINS, 1e-22)
    with pytest.raises(isf.IsfInputError):
        isf.phase_noise_dbc(gamma, density[:-1], 1e-12, 1e6)
    with pytest.raises(isf.IsfInputError):
        isf.phase_noise_dbc(gamma, density, None, 1e6)
    with pytest.raises(isf.IsfInputError):
        isf.phase_noise_dbc(gamma, density, 1e-12, float("nan"))
    with pytest.raises(isf.IsfInputError):
        isf.phase_noise_dbc(gamma, -density, 1e-12, 1e6)
    with pytest.raises(isf.IsfInputError):
        isf.phase_noise_dbc(gamma, np.zeros(isf.BINS), 1e-12, 1e6)


def test_extraction_rejects_bad_input():
    kick_times = kick_schedule()
    crossings = np.arange(0, SPACING * (isf.BINS + 2)) * PERIOD
    with pytest.raises(isf.IsfInputError, match="settle_cycles is missing"):
        isf.phase_steps(crossings, kick_times, None)
    with pytest.raises(isf.IsfInputError, match="crossings must be strictly increasing"):
        isf.phase_steps(crossings[::-1], kick_times, SETTLE)
    with pytest.raises(isf.IsfInputError, match="do not pair up"):
        isf.phase_steps(crossings + 0.5 * PERIOD, kick_times, SETTLE, crossings)
    with pytest.raises(isf.IsfInputError, match="reference needs at least 3 values"):
        isf.phase_steps(crossings, kick_times, SETTLE, [])
    with pytest.raises(isf.IsfInputError, match="reference holds NaN"):
        isf.phase_steps(crossings, kick_times, SETTLE, np.where(crossings > 5 * PERIOD, np.nan, crossings))
    with pytest.raises(isf.IsfInputError, match="fewer than 3 settled crossings"):
        isf.phase_steps(crossings[:40], kick_times, SETTLE)
    with pytest.raises(isf.IsfInputError, match="between two crossings"):
        isf.kick_phases(kick_times + 1.0, crossings)
    with pytest.raises(isf.IsfInputError):
        isf.isf_samples(np.ones(4), 0.0, QMAX)
    with pytest.raises(isf.IsfInputError):
        isf.crossing_times([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(isf.IsfInputError):
        isf.qmax_single_ended(3.2e9, 1e-9, -0.45)
    with pytest.raises(isf.IsfInputError):
        isf.flicker_corner(np.logspace(3, 9, 7), np.full(7, 1e-22), 1e-22)
    with pytest.raises(isf.IsfInputError):
        isf.corner_1f3(2e5, float("nan"), 0.5)
    with pytest.raises(isf.IsfInputError):
        isf.effective_isf(np.ones(4), np.zeros(4))


def test_a_clean_reference_passes_the_checks_above():
    kick_times = kick_schedule()
    crossings = np.arange(0, SPACING * (isf.BINS + 2)) * PERIOD
    steps = isf.phase_steps(crossings, kick_times, SETTLE, crossings)
    assert np.allclose(steps, 0.0, atol=1e-9)
