"""Known-answer tests of the bench measurements in benches/measure.py."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

STEP = 2e-12
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def write(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def mixer_output(time, gain_db, phase=0.3):
    rf = 4e-3 * np.sin(2 * math.pi * 900e6 * time)
    amplitude = 2 * 4e-3 * 10 ** (gain_db / 20)
    vif = amplitude * np.sin(2 * math.pi * 100e6 * time + phase)
    lo = 0.02 * np.sin(2 * math.pi * 1.6e9 * time)
    return 0.5 + vif / 2 + lo, 0.5 - vif / 2 + lo, rf, -rf


@pytest.mark.parametrize("gain_db", [7.5, -6.0])
def test_conversion_gain_known_answer(tmp_path, gain_db):
    time = grid(120e-9)
    path = write(tmp_path / "conv.dat", time, *mixer_output(time, gain_db))
    assert measure.conversion_gain(path)["cg_db"] == pytest.approx(gain_db, abs=0.02)


def test_conversion_gain_ignores_other_tones(tmp_path):
    # an image-like tone at 700 MHz on the RF pins must not count as RF
    time = grid(120e-9)
    ifp, ifn, rfp, rfn = mixer_output(time, 6.0)
    extra = 8e-3 * np.sin(2 * math.pi * 700e6 * time)
    path = write(tmp_path / "conv.dat", time, ifp, ifn, rfp + extra, rfn - extra)
    assert measure.conversion_gain(path)["cg_db"] == pytest.approx(6.0, abs=0.02)


def test_conversion_gain_swapped_if_sign_keeps_magnitude(tmp_path):
    time = grid(120e-9)
    ifp, ifn, rfp, rfn = mixer_output(time, 6.0)
    path = write(tmp_path / "conv.dat", time, ifn, ifp, rfp, rfn)
    assert measure.conversion_gain(path)["cg_db"] == pytest.approx(6.0, abs=0.02)


def test_lo_feedthrough_peak_of_difference(tmp_path):
    # 6 mV peak at 1.6 GHz plus a DC offset, which the measurement removes
    time = grid(100e-9)
    difference = 0.004 + 0.006 * np.sin(2 * math.pi * 1.6e9 * time + 0.2)
    common = 0.3 * np.sin(2 * math.pi * 800e6 * time)
    path = write(tmp_path / "loft.dat", time, 0.5 + common + difference / 2,
                 0.5 + common - difference / 2)
    assert measure.lo_feedthrough(path)["lo_ft_mv"] == pytest.approx(6.0, abs=0.05)


def test_lo_feedthrough_sees_only_the_last_window(tmp_path):
    # a 50 mV transient before the window must not set the figure
    time = grid(100e-9)
    difference = 0.002 * np.sin(2 * math.pi * 1.6e9 * time) + 0.05 * (time < 50e-9)
    path = write(tmp_path / "loft.dat", time, 0.5 + difference / 2, 0.5 - difference / 2)
    assert measure.lo_feedthrough(path)["lo_ft_mv"] == pytest.approx(2.0, abs=0.05)


def modulated(time, am_index, pm_index, am_phase=0.4, pm_phase=-1.1):
    envelope = 1 + am_index * np.cos(2 * math.pi * 10e6 * time + am_phase)
    phase = pm_index * np.cos(2 * math.pi * 10e6 * time + pm_phase)
    vif = 0.02 * envelope * np.cos(2 * math.pi * 100e6 * time + 0.7 + phase)
    return 0.5 + vif / 2, 0.5 - vif / 2


@pytest.mark.parametrize("am_index,pm_index", [(0.02, 0.002), (0.002, 0.02)])
def test_sidebands_split_into_am_and_pm(tmp_path, am_index, pm_index):
    time = grid(180e-9)
    path = write(tmp_path / "ripple.dat", time, *modulated(time, am_index, pm_index))
    figures = measure.sidebands(path)
    assert figures["am_rej_db"] == pytest.approx(-20 * math.log10(am_index / 2), abs=0.1)
    assert figures["pm_rej_db"] == pytest.approx(-20 * math.log10(pm_index / 2), abs=0.1)
    # the larger sideband sets the row's figure: about the larger part alone
    larger = max(am_index, pm_index) / 2
    assert figures["sideband_rej_db"] == pytest.approx(-20 * math.log10(larger), abs=1.0)


def test_sidebands_pick_the_larger_of_two_unequal_sidebands(tmp_path):
    # upper sideband at -30 dBc and lower at -46 dBc, then the other way round
    time = grid(180e-9)
    carrier = np.cos(2 * math.pi * 100e6 * time)
    strong = 10 ** (-30 / 20) * np.cos(2 * math.pi * 110e6 * time)
    weak = 10 ** (-46 / 20) * np.cos(2 * math.pi * 90e6 * time)
    for signal in (carrier + strong + weak,
                   carrier + 10 ** (-30 / 20) * np.cos(2 * math.pi * 90e6 * time)
                   + 10 ** (-46 / 20) * np.cos(2 * math.pi * 110e6 * time)):
        path = write(tmp_path / "ripple.dat", time, 0.01 * signal, 0 * signal)
        assert measure.sidebands(path)["sideband_rej_db"] == pytest.approx(30.0, abs=0.05)


def split_cases(tmp_path, indices, all_index=None):
    # indices: AM index of each path's case; the bench carries their in-phase sum
    time = grid(180e-9)
    total = sum(indices.values())
    bench = write(tmp_path / "ripple.dat", time, *modulated(time, total, 0.0))
    cases = [f"all={write(tmp_path / 'all.dat', time, *modulated(time, all_index or total, 0.0))}"]
    for label, index in indices.items():
        cases.append(f"{label}={write(tmp_path / (label + '.dat'), time, *modulated(time, index, 0.0))}")
    return bench, cases


def test_supply_split_sums_the_paths_in_phase(tmp_path):
    # sidebands of 50, 54 and 52 dB add in phase to about 44.9 dB
    rejection = {"lo_path": 50.0, "loads": 54.0, "bias_and_buffer": 52.0}
    indices = {label: 2 * 10 ** (-value / 20) for label, value in rejection.items()}
    bench, cases = split_cases(tmp_path, indices)
    figures = measure.supply_split(bench, *cases)
    expected = -20 * math.log10(sum(10 ** (-value / 20) for value in rejection.values()))
    assert figures["paths_in_phase_db"] == pytest.approx(expected, abs=0.1)
    assert figures["lo_path_am_rej_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["all_against_bench_db"] < 0.05


@pytest.mark.parametrize("scale", [1.2, 1 / 1.2])
def test_supply_split_that_disagrees_with_the_bench_fails(tmp_path, scale):
    # an all-toned case 1.6 dB off the bench, better or worse, does not count
    indices = {"lo_path": 0.004, "loads": 0.002, "bias_and_buffer": 0.001}
    bench, cases = split_cases(tmp_path, indices, all_index=scale * sum(indices.values()))
    with pytest.raises(measure.MeasureError, match="does not count"):
        measure.supply_split(bench, *cases)


def test_supply_split_needs_every_path_and_labelled_cases(tmp_path):
    indices = {"lo_path": 0.004, "loads": 0.002, "bias_and_buffer": 0.001}
    bench, cases = split_cases(tmp_path, indices)
    with pytest.raises(measure.MeasureError, match="no run for loads"):
        measure.supply_split(bench, *[case for case in cases if not case.startswith("loads=")])
    with pytest.raises(measure.MeasureError, match="LABEL=FILE"):
        measure.supply_split(bench, *cases, cases[1].split("=", 1)[1])
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.supply_split(str(tmp_path / "absent.dat"), *cases)


def startup_waves(time, vb_final=0.45, overshoot=0.0, vb_settled_at=300e-9,
                  if_settled_at=400e-9, if_final=0.02):
    vdd = np.minimum(time / 100e-9, 1.0) * 1.2
    vb = np.where(time < vb_settled_at, vb_final * (1 + overshoot), vb_final)
    vb = vb + 0.01 * np.sin(2 * math.pi * 1.6e9 * time)
    amplitude = np.where(time < if_settled_at, 0.5 * if_final, if_final)
    vif = amplitude * np.sin(2 * math.pi * 100e6 * time)
    return vdd, vb, 0.5 + vif / 2, 0.5 - vif / 2


def test_supply_tone_amplitude_beside_a_larger_lo_ripple(tmp_path):
    time = grid(200e-9)
    lo_ripple = 0.02 * np.sin(2 * math.pi * 1.6e9 * time)
    node = 0.45 + 3e-3 * np.sin(2 * math.pi * 10e6 * time + 1.0) + lo_ripple
    path = write(tmp_path / "ripple_vb.dat", time, node)
    assert measure.supply_tone(path)["vb_tone_mv"] == pytest.approx(3.0, abs=0.01)


def write_slope_case(tmp_path, gains, levels):
    time = grid(120e-9)
    nominal = write(tmp_path / "slope_nominal.dat", time, *mixer_output(time, gains[0]))
    step = write(tmp_path / "slope_step.dat", time, *mixer_output(time, gains[1]))
    bias = tmp_path / "slope_vb.txt"
    bias.write_text(" ".join(str(level) for level in levels) + "\n")
    return nominal, step, str(bias)


@pytest.mark.parametrize("gains,levels,slope", [((8.0, 8.2), (0.450, 0.460), 20.0),
                                                ((8.2, 8.0), (0.460, 0.450), 20.0),
                                                ((8.0, 7.9), (0.450, 0.455), -20.0)])
def test_gain_slope_against_vb(tmp_path, gains, levels, slope):
    figures = measure.gain_slope(*write_slope_case(tmp_path, gains, levels))
    assert figures["cg_vb_slope_db_per_v"] == pytest.approx(slope, rel=0.02)
    assert figures["vb_trim_step_mv"] == pytest.approx(1e3 * (levels[1] - levels[0]), abs=1e-6)


@pytest.mark.parametrize("text", ["0.45\n", "0.45 abc\n", "0.45 0.4502\n"])
def test_gain_slope_needs_two_distinct_vb_levels(tmp_path, text):
    nominal, step, bias = write_slope_case(tmp_path, (8.0, 8.2), (0.45, 0.46))
    open(bias, "w").write(text)
    with pytest.raises(measure.MeasureError):
        measure.gain_slope(nominal, step, bias)


def test_startup_settle_times_and_overshoot(tmp_path):
    time = grid(1000e-9)
    path = write(tmp_path / "startup.dat", time,
                 *startup_waves(time, overshoot=0.05, vb_settled_at=300e-9,
                                if_settled_at=500e-9))
    figures = measure.startup(path)
    # VDD passes 90 % at 90 ns; the last bad windows start at 290 and 490 ns
    assert figures["vb_settle_ns"] == pytest.approx(210, abs=0.5)
    assert figures["if_settle_ns"] == pytest.approx(410, abs=0.5)
    assert figures["vb_overshoot_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["vb_ripple_mv"] == pytest.approx(20.0, abs=0.5)


def test_startup_undershoot_is_no_overshoot(tmp_path):
    time = grid(600e-9)
    path = write(tmp_path / "startup.dat", time, *startup_waves(time, overshoot=-0.05))
    assert measure.startup(path)["vb_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_startup_against_a_steady_state_reference(tmp_path):
    # a start-up that ends 100 mV low settles cleanly but misses the reference
    time = grid(600e-9)
    path = write(tmp_path / "startup.dat", time, *startup_waves(time, vb_final=0.35))
    ref_time = grid(100e-9)
    _, vb, ifp, ifn = startup_waves(ref_time, vb_settled_at=0, if_settled_at=0, if_final=0.04)
    reference = write(tmp_path / "reference.dat", ref_time, vb, ifp, ifn)
    figures = measure.startup(path, reference)
    assert figures["vb_final_err_pct"] == pytest.approx(100 * 0.1 / 0.45, abs=0.1)
    assert figures["if_final_err_db"] == pytest.approx(6.02, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain(str(tmp_path / "absent.dat"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "conv.dat"
    path.write_text("0 0.1 0 0.2\n1e-12 nan 1e-12 x\n")
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain(str(path))


def test_wrong_column_count_fails(tmp_path):
    time = grid(120e-9)
    path = write(tmp_path / "conv.dat", time, time, time)
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain(path)


def test_run_too_short_for_window_fails(tmp_path):
    time = grid(30e-9)
    path = write(tmp_path / "conv.dat", time, *mixer_output(time, 6.0))
    with pytest.raises(measure.MeasureError):
        measure.conversion_gain(path)


def test_command_line_exit_codes(tmp_path):
    time = grid(100e-9)
    good = write(tmp_path / "loft.dat", time, 0.5 + 0 * time, 0.5 + 0.001 * np.sin(time * 1e10))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT, "loft", "loft.dat"], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.startswith("lo_ft_mv = ")
    run = subprocess.run([sys.executable, SCRIPT, "loft", "absent.dat"], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    run = subprocess.run([sys.executable, SCRIPT, "nonsense", good], env=env,
                         capture_output=True, text=True)
    assert run.returncode == 2


def quad_transfer(tmp_path):
    # square law above 0.3 V: gm = 2 * 0.01 * (v - 0.3), 3 mS at VB = 0.45 V
    sweep = np.arange(0, 0.8 + 1e-9, 2e-3)
    drain = 0.01 * np.maximum(sweep - 0.3, 0) ** 2
    path = write(tmp_path / "transfer.dat", sweep, drain)
    (tmp_path / "vb.txt").write_text("0.45\n")
    return path, str(tmp_path / "vb.txt")


def square_gates(time, duty=0.5):
    # M1's gate is on while LOA is low, which is the first half of each LO period
    phase = (time * 800e6) % 1.0
    gate_1 = np.where(phase < duty, 0.45, 0.0)
    gate_3 = np.where((phase + 0.5) % 1.0 < duty, 0.45, 0.0)
    lo = np.where(phase < 0.5, 0.0, 1.2)
    return gate_1, gate_3, lo, 1.2 + 0 * time, kicked_node(time), 0.45 + 0 * time


KICK_TAU = 100e-12
KICK_EDGE = 10e-12


def kick_shape(phase):
    # a smooth dip: falls with KICK_EDGE, recovers with KICK_TAU, lowest point at -1
    shape = np.exp(-phase / KICK_TAU) - np.exp(-phase / KICK_EDGE)
    fine = np.linspace(0, 625e-12, 200001)
    return shape / np.max(np.exp(-fine / KICK_TAU) - np.exp(-fine / KICK_EDGE))


def kicked_node(time, depth=-0.6, delay=0.0):
    # K1 kicked below VSS at each on edge
    phase = (time - delay) % (1 / 800e6)
    return np.where(phase < 0.5 / 800e6, depth * kick_shape(phase), 0.0)


def ramped_gates(time, rise, fall, top=0.45):
    # gates that ramp linearly after each LO edge, to known rise and fall times
    period = 1 / 800e6
    half = period / 2

    def gate(phase):
        on = np.minimum(phase / rise, 1.0) * top
        off = np.maximum(1.0 - (phase - half) / fall, 0.0) * top
        return np.where(phase < half, on, off)

    phase = time % period
    lo = np.where(phase < half, 0.0, 1.2)
    return (gate(phase), gate((time + half) % period), lo, 1.2 + 0 * time,
            kicked_node(time), top + 0 * time)


def test_switching_ideal_square_is_two_over_pi(tmp_path):
    transfer, bias = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gates = write(tmp_path / "gates.dat", time, *square_gates(time))
    figures = measure.switching(gates, transfer, bias)
    assert figures["switching_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.05)
    assert figures["gm0_ms"] == pytest.approx(3.0, abs=0.01)


def test_switching_short_duty_loses_gain_either_gate_order(tmp_path):
    # 25 % duty on each gate: fundamental sin(pi/4) of the 50 % square's
    transfer, bias = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gate_1, gate_3, lo, vdd, kick, vb = square_gates(time, duty=0.25)
    expected = 20 * math.log10(2 / math.pi * math.sin(math.pi / 4))
    for first, second in ((gate_1, gate_3), (gate_3, gate_1)):
        gates = write(tmp_path / "gates.dat", time, first, second, lo, vdd, kick, vb)
        assert measure.switching(gates, transfer, bias)["switching_db"] == pytest.approx(
            expected, abs=0.05)


def test_switching_needs_its_bias_file(tmp_path):
    transfer, _ = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gates = write(tmp_path / "gates.dat", time, *square_gates(time))
    (tmp_path / "vb.txt").write_text("0.45 0.46\n")
    with pytest.raises(measure.MeasureError):
        measure.switching(gates, transfer, str(tmp_path / "vb.txt"))
    with pytest.raises(measure.MeasureError):
        measure.switching(gates, transfer, str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("rise,fall", [(200e-12, 80e-12), (80e-12, 200e-12)])
def test_gate_edges_known_answer(tmp_path, rise, fall):
    # a linear ramp reaches VB - 10 mV at (1 - 0.01/0.45) of its rise and 50 mV at
    # (1 - 0.05/0.45) of its fall
    transfer, bias = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gates = write(tmp_path / "gates.dat", time, *ramped_gates(time, rise, fall))
    figures = measure.switching(gates, transfer, bias)
    assert figures["gate_rise_ps"] == pytest.approx(1e12 * rise * (1 - 0.01 / 0.45), abs=2)
    assert figures["gate_fall_ps"] == pytest.approx(1e12 * fall * (1 - 0.05 / 0.45), abs=2)
    assert figures["gate_shortfall_mv"] == pytest.approx(0.0, abs=0.5)


def test_gate_that_never_reaches_vb_counts_the_half_period(tmp_path):
    # the gate stops 30 mV short of VB: the rise is the whole 625 ps on half
    transfer, bias = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gates = write(tmp_path / "gates.dat", time, *ramped_gates(time, 100e-12, 100e-12, top=0.42))
    figures = measure.switching(gates, transfer, bias)
    assert figures["gate_rise_ps"] == pytest.approx(625, abs=2)
    assert figures["gate_shortfall_mv"] == pytest.approx(30, abs=0.5)


def test_gate_edges_need_a_switching_lo(tmp_path):
    transfer, bias = quad_transfer(tmp_path)
    time = np.arange(0, 60e-9, 0.25e-12)
    gate_1, gate_3, lo, vdd, kick, vb = square_gates(time)
    gates = write(tmp_path / "gates.dat", time, gate_1, gate_3, 0 * lo, vdd, kick, vb)
    with pytest.raises(measure.MeasureError):
        measure.switching(gates, transfer, bias)


def shifted_run(path, edge_ps=0.0, release_ps=0.0, plateau_mv=0.0):
    # ramped gates and a kicked node, moved by known amounts in time and level
    time = np.arange(0, 30e-9, 0.25e-12)
    gate_1, gate_3, lo, vdd, _, vb = ramped_gates(time - edge_ps * 1e-12, 80e-12, 80e-12)
    on = gate_1 > 0.2
    gate_1 = gate_1 + on * plateau_mv * 1e-3
    kick = kicked_node(time, delay=release_ps * 1e-12)
    return write(path, time, gate_1, gate_3, lo, vdd, kick, vb)


@pytest.mark.parametrize("edge,release,plateau", [(3.0, 1.5, 1.0), (-1.5, -3.0, -0.5)])
def test_supply_shifts_known_answer(tmp_path, edge, release, plateau):
    low = shifted_run(tmp_path / "low.dat")
    high = shifted_run(tmp_path / "high.dat", edge, release, plateau)
    figures = measure.supply_shifts(low, high)
    assert figures["edge_shift_ps"] == pytest.approx(edge, abs=0.1)
    assert figures["release_shift_ps"] == pytest.approx(release, abs=0.1)
    assert figures["plateau_shift_mv"] == pytest.approx(plateau, abs=0.05)


def test_release_is_half_recovery_of_the_kick(tmp_path):
    # kick at the LO edge, tau 100 ps: the release is 69 ps after each on edge
    path = shifted_run(tmp_path / "run.dat")
    rising, _, releases, _ = measure.gate_timing(path)
    lags = [r - rising[rising <= r][-1] for r in releases]
    # half recovery of the dip, found on a fine grid; G1 crosses VB/2 40 ps into its
    # 80 ps ramp, and the kick starts at the LO edge
    fine = np.linspace(0, 625e-12, 625001)
    shape = kick_shape(fine)
    half = fine[np.nonzero((fine > fine[np.argmax(shape)]) & (shape <= 0.5))[0][0]]
    assert np.median(lags) == pytest.approx(half - 40e-12, abs=0.5e-12)
    assert len(releases) >= 6


def test_supply_shifts_need_a_kick_below_vss(tmp_path):
    time = np.arange(0, 30e-9, 0.25e-12)
    gate_1, gate_3, lo, vdd, kick, vb = ramped_gates(time, 80e-12, 80e-12)
    flat = write(tmp_path / "flat.dat", time, gate_1, gate_3, lo, vdd, 0 * kick + 0.1, vb)
    good = shifted_run(tmp_path / "good.dat")
    with pytest.raises(measure.MeasureError):
        measure.supply_shifts(good, flat)
    with pytest.raises(measure.MeasureError):
        measure.supply_shifts(good, str(tmp_path / "absent.dat"))


MOS_A = "n.xcore.xq.x4.nsg13_lv_pmos"
MOS_B = "n.xcore.xq.x17.nsg13_lv_nmos"
POLY = "n.xbias.xloop.xrd1.nr1"
SOURCE = "rrfp"

TOP_NETLIST = """\
* top level and core
XBIAS VDD 0 VB vb_bias
XCORE VDD 0 VB core
RRFP RFPS RFP 50
.subckt core VDD VSS VB
XQ VDD VSS VB quad
.ends core
"""

QUAD = """\
X4 G1 K1 VB VB sg13_lv_pmos w=4u l=0.13u
X17 IFPC G1 VSS VSS sg13_lv_nmos w=4.75u l=0.26u
""" + "".join(f"X{20 + index} D{index} G VSS VSS sg13_lv_nmos w=2u l=0.13u\n" for index in range(6))

# four fingers of one pull-up, drain and source either way round, beside look-alikes
# with another model, gate or bulk, and two fingers of a transconductor
FINGERS = """\
X30 G4 K4 VB VB sg13_lv_pmos ad=0.76p pd=4.38u
+ w=4u l=0.13u
X31 VB K4 G4 VB sg13_lv_pmos w=4u l=0.13u
X32 G4 K4 VB VB sg13_lv_pmos w=4u l=0.13u
X33 VB K4 G4 VB sg13_lv_pmos w=4u l=0.13u
X34 G4 K4 VB VB sg13_lv_nmos w=4u l=0.13u
X35 G4 K3 VB VB sg13_lv_pmos w=4u l=0.13u
X36 G4 K4 VB VDD sg13_lv_pmos w=4u l=0.13u
X40 IFNC G3 VSS VSS sg13_lv_nmos w=4.75u l=0.26u
X41 VSS G3 IFNC VSS sg13_lv_nmos w=4.75u l=0.26u
X0 VDD N1 VSS rppd l=7.5u w=2u b=0
Cw1 N1 VB 6.1e-17
Rfloat0 N1 0 1e15
"""
HOLD = [f"n.xcore.xq.x{index}.nsg13_lv_pmos" for index in (30, 31, 32, 33)]
PAIR = ["n.xcore.xq.x40.nsg13_lv_nmos", "n.xcore.xq.x41.nsg13_lv_nmos"]
LOOKALIKES = [f"n.xcore.xq.x{index}.nsg13_{kind}" for index, kind
              in ((34, "lv_nmos"), (35, "lv_pmos"), (36, "lv_pmos"))]
HOLD_GROUP = "xcore.xq sg13_lv_pmos d=g4 g=k4 s=vb (4 fingers)"
PAIR_GROUP = "xcore.xq sg13_lv_nmos d=ifnc g=g3 s=vss (2 fingers)"


def netlists(tmp_path, quad=QUAD):
    # the run's cell netlist, then the core and top level around it
    cells = tmp_path / "cells.spice"
    cells.write_text("* quad, extracted\n.subckt quad VDD VSS VB\n" + quad + ".ends quad\n\n"
                     ".subckt vb_bias VDD VSS VB\nXLOOP VDD VSS VB vb_bias_open\n.ends vb_bias\n"
                     ".subckt vb_bias_open VDD VSS VB\nXRD1 TAIL S1 VSS rppd w=0.5u l=30u b=0\n"
                     ".ends vb_bias_open\n")
    top = tmp_path / "top.sp"
    top.write_text(TOP_NETLIST)
    return [str(cells), str(top)]


def noise_file(path, powers, total_scale=1.0, extra=""):
    # a print-all listing in V/sqrt(Hz): each device, then its generators, which share
    # its power between them, some under one name twice as the PSP devices print them
    lines = ["frequency = 1.0000000000e+08", "inoise_spectrum = 2.2890857663e-08"]
    for instance, power in powers.items():
        lines.append(f"onoise_{instance} = {math.sqrt(power):.10e}")
        if instance.endswith("nr1"):
            parts = {"_body 1/f noise": 0.0, "_body thermal noise": 0.6 * power,
                     "_end 1 resistance thermal noise": 0.4 * power}
        elif "nsg13" in instance:
            parts = {"_flicker": 0.0, "_flicker ": 0.25 * power, "_idid": 0.75 * power}
        else:
            parts = {"_1overf": 0.0, "_thermal": power}
        for suffix, part in parts.items():
            lines.append(f"onoise_{instance}{suffix.rstrip()} = {math.sqrt(part):.10e}")
    total = total_scale * sum(powers.values())
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    path.write_text("\n".join(lines) + "\n" + extra + "\n")
    return str(path)


def noise_pair(tmp_path, state_a, state_b, **options):
    return (noise_file(tmp_path / "noise_a.txt", state_a, **options),
            noise_file(tmp_path / "noise_b.txt", state_b))


def test_noise_contributors_known_answer(tmp_path):
    # summed over the states: MOS_A 3.5, MOS_B 3.0, SOURCE 2.0, POLY 0.5, of 9
    paths = noise_pair(tmp_path,
                       {SOURCE: 1e-16, MOS_A: 3e-16, MOS_B: 0.5e-16, POLY: 0.25e-16},
                       {SOURCE: 1e-16, MOS_A: 0.5e-16, MOS_B: 2.5e-16, POLY: 0.25e-16})
    ranked = measure.noise_contributors(paths, netlists(tmp_path))
    assert [instance for instance, _ in ranked] == [MOS_A, MOS_B, SOURCE, POLY]
    assert [share for _, share in ranked] == pytest.approx([38.889, 33.333, 22.222, 5.556],
                                                           abs=0.01)
    figures = measure.noise_top(*paths, *netlists(tmp_path))
    assert figures == pytest.approx({"noise_top1_pct": 38.889, "noise_top2_pct": 33.333,
                                     "noise_top3_pct": 22.222}, abs=0.01)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_noise_contributors_pick_the_largest(tmp_path, descending, swap):
    names = [f"n.xcore.xq.x{20 + index}.nsg13_lv_nmos" for index in range(6)]
    weights = [0.5, 4.0, 1.0, 8.0, 2.0, 16.0]
    state_a = {name: weight * 1e-17 for name, weight in zip(names, weights)}
    state_b = {name: 1e-18 for name in names}
    if descending:
        state_a = dict(sorted(state_a.items(), key=lambda item: -item[1]))
    if swap:
        state_a, state_b = state_b, state_a
    ranked = measure.noise_contributors(noise_pair(tmp_path, state_a, state_b),
                                        netlists(tmp_path))
    assert [instance for instance, _ in ranked[:3]] == [names[5], names[3], names[1]]
    total = sum(weights) + 0.1 * len(names)
    assert ranked[0][1] == pytest.approx(100 * 16.1 / total, rel=1e-6)
    assert ranked[2][1] == pytest.approx(100 * 4.1 / total, rel=1e-6)


def test_noise_contributors_accept_a_total_within_one_percent(tmp_path):
    powers = {SOURCE: 1e-16, MOS_A: 2e-16, MOS_B: 3e-16}
    paths = noise_pair(tmp_path, powers, powers, total_scale=1.008)
    assert measure.noise_contributors(paths, netlists(tmp_path))[0][0] == MOS_B


@pytest.mark.parametrize("fault", ["absent", "garbled", "word", "nan", "no_total",
                                   "short_sum", "other_devices", "twice"])
def test_noise_contributors_fail_on_bad_input(tmp_path, fault):
    powers = {SOURCE: 1e-16, MOS_A: 2e-16, MOS_B: 3e-16, POLY: 0.5e-16}
    path_a, path_b = noise_pair(tmp_path, powers, powers)
    text = open(path_a).read()
    if fault == "absent":
        os.remove(path_a)
    elif fault == "garbled":
        open(path_a, "w").write(text + "Error: no such vector\n")
    elif fault == "word":
        open(path_a, "w").write(text.replace(f"onoise_{MOS_A} = ", f"onoise_{MOS_A} = x"))
    elif fault == "nan":
        open(path_a, "w").write(text + "onoise_rrfn = nan\n")
    elif fault == "no_total":
        open(path_a, "w").write(text.replace("onoise_spectrum", "out"))
    elif fault == "short_sum":
        noise_pair(tmp_path, powers, powers, total_scale=1.05)
    elif fault == "other_devices":
        noise_file(tmp_path / "noise_b.txt", {SOURCE: 1e-16, MOS_A: 5e-16, POLY: 0.5e-16})
    elif fault == "twice":
        open(path_a, "w").write(text + f"onoise_{SOURCE} = 1e-08\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors((path_a, path_b), netlists(tmp_path))


def finger_states(reverse):
    # in units of 1e-17 V^2/Hz, summed over A and B: the pull-up 7.5, the pair 7.0,
    # the look-alikes 4.0, 4.5 and 5.0, the poly resistor 1.0, Rfloat0 0.5, RRFP 1.5
    state_a = dict(zip(HOLD + PAIR + LOOKALIKES, [1.0, 2.0, 1.5, 0.5, 3.0, 1.0, 3.5, 2.5, 1.0]))
    state_b = dict(zip(HOLD + PAIR + LOOKALIKES, [0.5, 0.5, 1.0, 0.5, 0.5, 2.5, 0.5, 2.0, 4.0]))
    for state in (state_a, state_b):
        state.update({"n.xcore.xq.x0.nr1": 0.5, "r.xcore.xq.rfloat0": 0.25, SOURCE: 0.75})
    if reverse:
        state_a = dict(reversed(state_a.items()))
    return ({name: 1e-17 * value for name, value in state_a.items()},
            {name: 1e-17 * value for name, value in state_b.items()})


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_noise_contributors_group_the_fingers(tmp_path, reverse, swap):
    state_a, state_b = finger_states(reverse)
    if swap:
        state_a, state_b = state_b, state_a
    quad = FINGERS
    if reverse:
        # the first finger listed has its drain and source the other way round
        quad = quad.replace("X30 G4 K4 VB VB", "X30 VB K4 G4 VB")
    ranked = measure.noise_contributors(noise_pair(tmp_path, state_a, state_b),
                                        netlists(tmp_path, quad))
    assert [name for name, _ in ranked] == [
        HOLD_GROUP, PAIR_GROUP, LOOKALIKES[2], LOOKALIKES[1], LOOKALIKES[0], SOURCE,
        "n.xcore.xq.x0.nr1", "r.xcore.xq.rfloat0"]
    assert [share for _, share in ranked] == pytest.approx(
        [100 * power / 31.0 for power in (7.5, 7.0, 5.0, 4.5, 4.0, 1.5, 1.0, 0.5)], abs=1e-4)


@pytest.mark.parametrize("fault", ["absent", "none", "no_core", "unknown", "unknown_top",
                                   "inside_device", "unknown_element", "missing_finger",
                                   "three_terminals", "word", "garbage", "no_ends",
                                   "stray_ends", "twice"])
def test_noise_contributors_need_a_netlist_that_names_every_device(tmp_path, fault):
    state_a, state_b = finger_states(False)
    quad = FINGERS
    if fault == "unknown":
        state_a["n.xcore.xq.x99.nsg13_lv_pmos"] = state_b["n.xcore.xq.x99.nsg13_lv_pmos"] = 1e-18
    elif fault == "unknown_top":
        state_a["n.xlo.xm1.nsg13_lv_pmos"] = state_b["n.xlo.xm1.nsg13_lv_pmos"] = 1e-18
    elif fault == "inside_device":
        state_a["n.xcore.xq.x0.x1.nr1"] = state_b["n.xcore.xq.x0.x1.nr1"] = 1e-18
    elif fault == "unknown_element":
        state_a["r.xcore.xq.rfloat1"] = state_b["r.xcore.xq.rfloat1"] = 1e-18
    elif fault == "missing_finger":
        quad += "X37 G4 K4 VB VB sg13_lv_pmos w=4u l=0.13u\n"
    elif fault == "three_terminals":
        quad = quad.replace("X32 G4 K4 VB VB", "X32 G4 K4 VB")
    elif fault == "word":
        quad = quad.replace("w=4u l=0.13u\nX34", "w=4u 4u l=0.13u\nX34")
    elif fault == "garbage":
        quad += "%% error: no such layer\n"
    elif fault == "stray_ends":
        quad += ".ends spare\n"
    elif fault == "twice":
        quad += "X31 VB K4 G4 VB sg13_lv_pmos w=4u l=0.13u\n"
    paths = noise_pair(tmp_path, state_a, state_b)
    files = netlists(tmp_path, quad)
    if fault == "absent":
        os.remove(files[0])
    elif fault == "none":
        files = []
    elif fault == "no_core":
        files = files[:1]
    elif fault == "no_ends":
        text = open(files[0]).read()
        open(files[0], "w").write(text.replace(".ends vb_bias_open\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.noise_contributors(paths, files)


def test_noise_contributors_command_line(tmp_path):
    powers = {SOURCE: 1e-16, MOS_A: 2e-16, MOS_B: 3e-16, POLY: 0.5e-16}
    noise_pair(tmp_path, powers, powers)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    files = netlists(tmp_path)
    run = subprocess.run([sys.executable, SCRIPT, "contributors", "noise_a.txt", "noise_b.txt",
                          *files], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert lines[:3] == [f"noise contributor 1: {MOS_B}", f"noise contributor 2: {MOS_A}",
                         f"noise contributor 3: {SOURCE}"]
    assert all("=" not in line for line in lines[:3])
    assert lines[3].startswith("noise_top1_pct = ")
    assert float(lines[3].split("=")[1]) == pytest.approx(100 * 3 / 6.5, abs=0.01)
    for arguments in (["noise_a.txt", "absent.txt", *files], ["noise_a.txt", "noise_b.txt"]):
        run = subprocess.run([sys.executable, SCRIPT, "contributors", *arguments],
                             env=env, capture_output=True, text=True)
        assert run.returncode == 1 and run.stdout == ""
    assert "netlist" in run.stderr


def test_noise_contributors_command_line_names_the_groups(tmp_path):
    noise_pair(tmp_path, *finger_states(False))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT, "contributors", "noise_a.txt", "noise_b.txt",
                          *netlists(tmp_path, FINGERS)], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[:3] == [f"noise contributor 1: {HOLD_GROUP}",
                         f"noise contributor 2: {PAIR_GROUP}",
                         f"noise contributor 3: {LOOKALIKES[2]}"]
    figures = dict(line.split(" = ") for line in lines[3:])
    assert float(figures["noise_top1_pct"]) == pytest.approx(100 * 7.5 / 31, abs=1e-3)
    assert float(figures["noise_top3_pct"]) == pytest.approx(100 * 5.0 / 31, abs=1e-3)
