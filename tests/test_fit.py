"""The model's parameter fits on inputs with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402


def test_taylor_coefficients_of_a_cubic():
    x = np.linspace(-0.2, 0.6, 401)
    y = 1 + 2 * x - 3 * x ** 2 + 4 * x ** 3
    centre = np.array([0.1, 0.3])
    got = fit.taylor(x, y, centre)
    want = np.stack([1 + 2 * centre - 3 * centre ** 2 + 4 * centre ** 3,
                     2 - 6 * centre + 12 * centre ** 2, -3 + 12 * centre, 4 + 0 * centre], axis=1)
    assert np.allclose(got, want, rtol=1e-9, atol=1e-9)


def test_taylor_needs_points_near_the_centre():
    with pytest.raises(fit.FitError):
        fit.taylor(np.linspace(0, 0.1, 5), np.zeros(5), np.array([0.05]))


def test_gate_coupling_recovers_ratio_and_rate():
    omega = 2 * math.pi * 900e6
    for coupling, rate in ((0.8, 2e9), (0.6, 1.5e10)):
        ratio = coupling * 1j * omega / (1j * omega + rate)
        assert fit.gate_coupling(ratio, omega) == pytest.approx((coupling, rate), rel=1e-9)


def test_gate_coupling_without_signal_fails():
    with pytest.raises(fit.FitError):
        fit.gate_coupling(0j, 1e9)


def test_admittance_of_a_parallel_rc():
    omega = 2 * math.pi * 100e6
    conductance, capacitance = 5e-4, 2e-13
    impedance = 1 / (conductance + 1j * omega * capacitance)
    assert fit.admittance(impedance, omega) == pytest.approx((conductance, capacitance), rel=1e-9)


def test_single_pole_recovers_gain_and_pole():
    gain = 0.9 / (1 + 1j * 100e6 / 650e6)
    assert fit.single_pole(gain, 100e6) == pytest.approx((0.9, 650e6), rel=1e-9)


def test_single_pole_rejects_a_lead():
    with pytest.raises(fit.FitError):
        fit.single_pole(0.9 / (1 - 1j * 0.2), 100e6)


def test_fold_averages_whole_periods_at_the_run_time_origin():
    period = 1 / fit.LO_HZ
    time = np.sort(np.concatenate([np.linspace(3 * period, 6 * period, 5000),
                                   np.linspace(3.2 * period, 3.3 * period, 77)]))
    signal = 0.3 + 0.2 * np.sin(2 * math.pi * fit.LO_HZ * time)
    folded = fit.fold(time, signal, 0.0, 1.0)
    phase = np.arange(fit.PHASES) / fit.PHASES
    assert np.allclose(folded, 0.3 + 0.2 * np.sin(2 * math.pi * phase), atol=1e-4)


def test_fold_keeps_to_its_window():
    period = 1 / fit.LO_HZ
    time = np.linspace(0, 8 * period, 20000)
    signal = np.where(time < 4 * period, 0.0, 1.0) + 0.1 * np.sin(2 * math.pi * fit.LO_HZ * time)
    assert np.mean(fit.fold(time, signal, 0.0, 4 * period)) == pytest.approx(0.0, abs=1e-3)
    assert np.mean(fit.fold(time, signal, 4 * period, 8 * period)) == pytest.approx(1.0, abs=1e-3)


def test_fold_needs_a_whole_period():
    period = 1 / fit.LO_HZ
    time = np.linspace(0.1 * period, 0.9 * period, 100)
    with pytest.raises(fit.FitError):
        fit.fold(time, time, 0.0, 1.0)


def test_bilinear_lookup_is_exact_for_a_bilinear_table():
    first, second = np.linspace(0, 1, 11), np.linspace(-1, 1, 21)
    values = 2 + 3 * first[:, None] - 5 * second[None, :] + 7 * first[:, None] * second[None, :]
    table = fit.Grid2(first, second, values)
    assert table(np.array([0.37]), np.array([0.21]))[0] == pytest.approx(
        2 + 3 * 0.37 - 5 * 0.21 + 7 * 0.37 * 0.21)


def test_drain_terms_along_a_waveform():
    # I = (1 + 0.5 (Vd - 0.7)) * 4e-3 * Vg^2 + 1e-4 * (Vd - 0.7)
    levels = [0.66, 0.68, 0.70, 0.72, 0.74]
    grid = np.linspace(0, 0.6, 301)
    coefficients = np.zeros((len(levels), len(grid), 4))
    for index, level in enumerate(levels):
        scale = 1 + 0.5 * (level - 0.7)
        coefficients[index, :, 0] = scale * 4e-3 * grid ** 2 + 1e-4 * (level - 0.7)
        coefficients[index, :, 1] = scale * 8e-3 * grid
        coefficients[index, :, 2] = scale * 4e-3
    gate, drain = np.array([0.4]), np.array([0.71])
    terms = fit.along(grid, coefficients, levels, gate, drain)
    assert terms["g1"][0] == pytest.approx((1 + 0.005) * 8e-3 * 0.4, rel=1e-6)
    assert terms["gds"][0] == pytest.approx(0.5 * 4e-3 * 0.16 + 1e-4, rel=1e-6)
    assert terms["g1d"][0] == pytest.approx(0.5 * 8e-3 * 0.4, rel=1e-6)
    assert terms["gds2"][0] == pytest.approx(0, abs=1e-9)


def test_sweep_must_be_whole_runs():
    with pytest.raises(fit.FitError):
        fit.sweep_grid(np.zeros((10, 2)), 3)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(str(tmp_path / "absent.dat"), 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2\n3 x\n5 6\n7 8\n")
    with pytest.raises(fit.FitError):
        fit.read_table(str(garbled), 2)
    short = tmp_path / "short.dat"
    short.write_text("1 2 3\n" * 5)
    with pytest.raises(fit.FitError):
        fit.read_table(str(short), 2)
    results = tmp_path / "ac.txt"
    results.write_text('* header\n"rf_0 0.7 nan"\n')
    with pytest.raises(fit.FitError):
        fit.read_results(str(results))
    results.write_text('op_0 0.4 zero\n')
    with pytest.raises(fit.FitError):
        fit.read_results(str(results))
    number = tmp_path / "load.txt"
    number.write_text("1e-3 2e-3\n")
    with pytest.raises(fit.FitError):
        fit.read_number(str(number))


def lo_wave(delay, vdd):
    phase = np.arange(fit.PHASES) / (fit.PHASES * fit.LO_HZ)
    return vdd * (0.5 + 0.5 * np.tanh(np.sin(2 * math.pi * fit.LO_HZ * (phase - delay)) * 4))


def test_periodic_shift_delays_a_folded_wave():
    phase = np.arange(fit.PHASES) / (fit.PHASES * fit.LO_HZ)
    wave = np.sin(2 * math.pi * fit.LO_HZ * phase)
    moved = fit.periodic_shift(wave, 10e-12)
    assert np.allclose(moved, np.sin(2 * math.pi * fit.LO_HZ * (phase - 10e-12)), atol=1e-4)


def test_edge_shift_has_the_sign_of_the_delay():
    for delay in (3e-12, -5e-12):
        low, high = lo_wave(0.0, 1.2), lo_wave(delay, 1.2 + fit.SUPPLY_STEP)
        assert fit.edge_shift(low, high, 1.2) == pytest.approx(delay, abs=0.05e-12)


def test_edge_shift_needs_one_crossing_each_way():
    flat = np.full(fit.PHASES, 0.2)
    with pytest.raises(fit.FitError):
        fit.edge_shift(flat, lo_wave(0.0, 1.22), 1.2)
