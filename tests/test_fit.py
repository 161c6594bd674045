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


# the gate node's nonlinear parts

OMEGA_RF = 2 * math.pi * 900e6


def gate_node_file(path, capacitance, coupling=(4e-13, 3e-13, 4.2e-13, 3.8e-13), rate=1e9,
                   swap=False):
    """A gate node sweep's file for node capacitances C(V) of each device, and the caps."""
    lines = ["* gate node: phase, VB, then real and imaginary ratio of each on-gate to its pin"]
    for phase, devices in (("0", (0, 1)), ("1", (2, 3))):
        for level in fit.GATE_SWEEP:
            words = [phase, f"{level:.2f}"]
            for device in devices:
                ratio = (coupling[device] / capacitance(device, level) * 1j * OMEGA_RF
                         / (1j * OMEGA_RF + rate))
                words += [f"{ratio.real:.12g}", f"{ratio.imag:.12g}"]
            lines.append('"' + " ".join(words) + '"')
    if swap:
        lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines) + "\n")
    return str(path), list(coupling)


def test_gate_capacitance_recovers_each_node(tmp_path):
    def capacitance(device, level):
        return (5e-13 + 0.1e-13 * device) * (1 + 0.1 * level + 0.2 * level ** 2)
    path, coupling = gate_node_file(tmp_path / "gate_node.txt", capacitance)
    curves = fit.gate_capacitance(path, coupling, OMEGA_RF)
    for device in range(4):
        levels, values = curves[device]
        want = [capacitance(device, level) for level in levels]
        assert np.allclose(values, want, rtol=1e-9)


def test_capacitance_slopes_of_a_quadratic_in_both_signs():
    levels = np.array(fit.GATE_SWEEP)
    gate = np.array([0.2, 0.45, 0.6])
    for a1, a2 in ((0.4, 1.5), (-0.4, -1.5)):
        centre = 0.45
        values = 5e-13 * (1 + a1 * (levels - centre) + a2 * (levels - centre) ** 2)
        got1, got2 = fit.capacitance_slopes(levels, values, gate)
        value = 1 + a1 * (gate - centre) + a2 * (gate - centre) ** 2
        assert np.allclose(got1, (a1 + 2 * a2 * (gate - centre)) / value, rtol=1e-6)
        assert np.allclose(got2, a2 / value, rtol=1e-6)


def test_capacitance_slopes_hold_the_gate_inside_the_sweep():
    levels = np.array(fit.GATE_SWEEP)
    values = 5e-13 * (1 + 0.5 * levels)
    got1, _ = fit.capacitance_slopes(levels, values, np.array([-0.3, 2.0]))
    ends = np.array([levels[0] + fit.GATE_HALF_WIDTH, levels[-1] - fit.GATE_HALF_WIDTH])
    assert np.allclose(got1, 0.5 / (1 + 0.5 * ends), rtol=1e-6)


def test_gate_capacitance_rejects_garbled_short_and_unordered_files(tmp_path):
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(str(tmp_path / "absent.txt"), [1e-13] * 4, OMEGA_RF)
    path, coupling = gate_node_file(tmp_path / "swapped.txt", lambda device, level: 5e-13,
                                    swap=True)
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(path, coupling, OMEGA_RF)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text('"0 0.10 0.7 x 0.7 0.1"\n')
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(str(garbled), coupling, OMEGA_RF)
    short = tmp_path / "short.txt"
    short.write_text('"0 0.10 0.7 0.1 0.7 0.1"\n"1 0.10 0.7 0.1 0.7 0.1"\n')
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(str(short), coupling, OMEGA_RF)
    unknown = tmp_path / "unknown.txt"
    unknown.write_text('"2 0.10 0.7 0.1 0.7 0.1"\n')
    with pytest.raises(fit.FitError):
        fit.gate_capacitance(str(unknown), coupling, OMEGA_RF)


def test_switch_terms_of_a_quadratic_conductance_in_both_signs():
    gate = np.linspace(0, 0.5, 7)
    for g1, g2 in ((2e-2, 3e-1), (-2e-2, -3e-1)):
        def conductance(offset):
            return 5e-3 + g1 * (gate + offset) + g2 * (gate + offset) ** 2
        second, third = fit.switch_terms(conductance, gate)
        # the current's terms about each gate: (g1 + 2 g2 V0) v^2 / 2 and g2 v^3 / 3
        assert np.allclose(second, (g1 + 2 * g2 * gate) / 2, rtol=1e-9)
        assert np.allclose(third, g2 / 3 + 0 * gate, rtol=1e-9)


def test_switch_terms_reject_a_conductance_that_is_not_a_number():
    gate = np.zeros(4)
    with pytest.raises(fit.FitError):
        fit.switch_terms(lambda offset: np.full(4, np.nan), gate)
