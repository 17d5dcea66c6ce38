import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import deck  # noqa: E402
import settling  # noqa: E402
import tdc_ports  # noqa: E402

T = deck.PERIOD


# TDC LINE PORTS

OLD_LINE = """.subckt tdc_line vdd vss up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done
* ENTRY
.ends
"""
NEW_LINE = """.subckt tdc_line vdd vss up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ done up_hold
* ENTRY
.ends
"""


def test_tdc_line_with_up_hold_drives_the_logic_itself():
    lines = tdc_ports.instance("xtdc", "vdd", "0", "up", "dn", "clk_ctl", "en", "hold", text=NEW_LINE)
    assert lines == ["xtdc vdd 0 up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done hold tdc_line"]


def test_tdc_line_without_up_hold_gets_a_kit_buffer_on_up():
    lines = tdc_ports.instance("xtdc", "vdd", "0", "up", "dn", "clk_ctl", "en", "hold", text=OLD_LINE)
    assert lines[0] == "xtdc vdd 0 up dn clk_ctl en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done tdc_line"
    assert lines[1].split()[:6] == ["xtdc_up", "hold", "up", "vdd", "0", "sg13g2_buf_1"]


def test_tdc_line_with_unknown_or_reordered_ports_fails():
    with pytest.raises(tdc_ports.TdcPortError):
        tdc_ports.instance("x", "a", "b", "c", "d", "e", "f", "g", text=NEW_LINE.replace("up_hold", "lead"))
    with pytest.raises(tdc_ports.TdcPortError):
        tdc_ports.instance("x", "a", "b", "c", "d", "e", "f", "g", text=OLD_LINE.replace("up dn", "dn up"))
    with pytest.raises(tdc_ports.TdcPortError):
        tdc_ports.ports("* no subcircuit here\n")


# SETTLING RUN

def test_fine_preset_lands_on_the_target():
    fit = deck.DcoFit(a0=0.0816, b0=6.0e-4, c0=-7.5e-6)
    code = settling.fine_for(fit, 30, 27.0)
    assert fit.frequency(30, code, 27.0) == pytest.approx(3.2e9, rel=1e-6)
    with pytest.raises(settling.SettlingError):
        settling.fine_for(fit, 63, 27.0)


def test_integrator_preset_carries_twelve_fraction_bits():
    settings = settling.settings_for(30, 7, 240.5, 16)
    assert settings["Integrator"] == 985088
    assert settings["LockWindow"] == 16 and settings["Pin"] == 0 and settings["BandBypass"] == 1


def edge_wave(ref_edges, div_edges, stop, vdd=1.2, step=1e-12):
    time = np.arange(0, stop, step)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    for edge in ref_edges:
        ref[(time >= edge) & (time < edge + T / 2)] = vdd
    for edge in div_edges:
        div[(time >= edge) & (time < edge + T / 2)] = vdd
    return {"time": time, "ref": ref, "div": div}


def test_edge_errors_pair_each_reference_edge_with_its_divided_edge():
    ref = [2e-9, 12e-9, 22e-9, 32e-9]
    div = [12.040e-9, 22.010e-9, 31.995e-9]
    wave = edge_wave(ref, div, 40e-9)
    assert settling.release_time(wave, 1.2) == pytest.approx(7e-9, abs=2e-12)
    edges, errors = settling.edge_errors(wave, 1.2, 7e-9)
    assert np.allclose(edges, [12e-9, 22e-9, 32e-9], atol=1e-12)
    assert np.allclose(errors, [40e-12, 10e-12, -5e-12], atol=1.5e-12)


def test_edge_errors_without_a_divided_edge_fail():
    wave = edge_wave([2e-9, 12e-9], [], 20e-9)
    with pytest.raises(settling.SettlingError):
        settling.edge_errors(wave, 1.2, 7e-9)


def test_lock_must_hold_for_the_whole_count():
    lock = np.array([0, 0, 1, 1, 1, 1, 0, 1])
    assert settling.held(None, lock, 2, 4) == 1
    assert settling.held(None, lock, 2, 5) == 0
    assert settling.held(None, lock, 5, 4) == 0


def test_control_stops_on_the_lock_flag_and_holds():
    text = settling.control(4e-6, 64, 1.2, 5e-12, 0.5e-9, "settle")
    assert "stop when v(lock) > 0.6000" in text
    assert f"let t_end = t_rise + {64 * T + 1e-9:.6e}" in text
    assert text.index("delete all") < text.index("resume")
    assert "stop when" not in settling.control(2e-8, 0, 1.2, 5e-12, 0.5e-9, "align")


# MODEL AGREEMENT

def test_local_fit_gives_the_frequency_and_lsb_at_the_code():
    fit = agreement.local_fit(3.1995e9, 250.0, 125e3)
    assert fit.frequency(17, 250.0) == pytest.approx(3.1995e9, rel=1e-12)
    lsb = fit.frequency(17, 250.5) - fit.frequency(17, 249.5)
    assert lsb == pytest.approx(125e3, rel=1e-4)
    with pytest.raises(agreement.AgreementError):
        agreement.local_fit(3.2e9, 250.0, -125e3)


def test_divided_edges_of_a_known_frequency_offset():
    # 100 ppm fast: the excess time x (ns) grows by 1e-4 of the time since the release at 5 ns
    run = deck.Run(name="t", stop=60e-9, tdc_edges=[], fit=deck.DcoFit(a0=1.0), logic=deck.Logic())
    time = np.linspace(0, 60e-9, 60001)
    release = 5e-9
    x = 1e-4 * (time - release) * 1e9
    wave = {"time": time, "x": x, "release": np.where(time < release, time * 1e9 + x, release * 1e9)}
    edges = agreement.divided_edges(wave, run)
    # Whole cycles at (1 - 0.5 + j) divided cycles after the release, on a clock 1e-4 fast
    expected = release + (0.5 + np.arange(edges.size)) * T / (1 + 1e-4)
    assert np.allclose(edges, expected, atol=0.05e-12)
    errors = agreement.phase_errors(wave, run, 4)
    assert np.allclose(errors, expected[:4] - T * np.arange(1, 5), atol=0.05e-12)
    assert errors[0] < 0 and errors[3] < errors[0]


def test_error_pct_of_known_sequences():
    transistor = np.array([30e-12, 20e-12, 10e-12, 0.0])
    model = transistor + np.array([3e-12, -3e-12, 3e-12, -3e-12])
    assert agreement.error_pct(transistor, model, 30e-12) == pytest.approx(10.0)
    assert agreement.error_pct(model, transistor, -30e-12) == pytest.approx(10.0)
    assert agreement.error_pct(transistor, transistor * 2, 30e-12) == pytest.approx(
        100 * np.sqrt(np.mean(transistor ** 2)) / 30e-12)


def test_error_pct_rejects_missing_and_garbled_input():
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct([1e-12], [1e-12], 1e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct([1e-12, np.nan], [1e-12, 0], 1e-12)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct([1e-12, 0], [1e-12, 0], 0)
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct([1e-12, 0], [1e-12, 0], None)
