"""Known-answer tests of the two-tone intercept in model/twotone.py."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import twotone  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "model", "twotone.py")
F1, F2 = 100e6, 110e6
STEP = 1e-12


def window(span=100e-9, start=200e-9):
    return start + STEP * np.arange(int(round(span / STEP)))


def cubic(time, amplitude, a1, a3):
    """y = a1*x + a3*x**3 for two equal tones of the given amplitude."""
    x = amplitude * (np.cos(2 * math.pi * F1 * time + 0.4)
                     + np.cos(2 * math.pi * F2 * time - 1.1))
    return a1 * x + a3 * x ** 3


def dbm(amplitude):
    """Available power of a source whose EMF difference has this amplitude."""
    return 10 * math.log10(amplitude ** 2 / (8 * 100.0) / 1e-3)


def tones(time, parts):
    return sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.3 * k)
               for k, (frequency, amplitude) in enumerate(parts))


def test_available_power_known_answers():
    assert twotone.available_dbm(4.472e-3) == pytest.approx(-40.0, abs=1e-3)
    # twice the EMF is 6.02 dB, a 50 ohm source twice the power
    assert twotone.available_dbm(8.944e-3) == pytest.approx(-33.979, abs=1e-3)
    assert twotone.available_dbm(4.472e-3, source_ohm=50.0) == pytest.approx(-36.990, abs=1e-3)
    assert twotone.available_dbm(25.15e-3) == pytest.approx(-25.0, abs=2e-3)
    assert twotone.available_dbm(44.72e-3) == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("emf", [0.0, -1e-3, math.nan])
def test_available_power_needs_a_positive_emf(emf):
    with pytest.raises(ValueError):
        twotone.available_dbm(emf)


@pytest.mark.parametrize("a3", [-0.4, 0.4])
def test_cubic_intercept_in_closed_form(a3):
    a1 = 2.5
    ip3_amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    amplitude = ip3_amplitude / 100
    time = window()
    tone = twotone.available_dbm(amplitude / 2)
    assert tone == pytest.approx(dbm(amplitude), abs=1e-9)
    figures = twotone.intercept(time, cubic(time, amplitude, a1, a3), F1, F2, tone)
    # small-signal closed form; the fundamental's own cubic term, 9/4*a3*A**3, is
    # 3e-4 of it here, so 0.002 dB catches any factor of 2 (3 or 6 dB)
    assert figures["iip3_dbm"] == pytest.approx(dbm(ip3_amplitude), abs=2e-3)
    # exact, compression included: fundamental a1*A + 9/4*a3*A**3, product 3/4*a3*A**3
    exact = tone + 10 * math.log10(abs(a1 + 9 / 4 * a3 * amplitude ** 2)
                                   / (3 / 4 * abs(a3) * amplitude ** 2))
    for side in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert figures[side] == pytest.approx(exact, abs=1e-6)
    im3 = 20 * math.log10(3 / 4 * abs(a3) * amplitude ** 2 / abs(a1 + 9 / 4 * a3 * amplitude ** 2))
    assert figures["im3_low_dbc"] == pytest.approx(im3, abs=1e-6)
    assert figures["im3_high_dbc"] == pytest.approx(im3, abs=1e-6)
    assert figures["im3_low_dbc"] < -70


def test_intercept_moves_with_the_tone_power_given():
    time = window()
    signal = cubic(time, 0.01, 1.0, -0.5)
    low = twotone.intercept(time, signal, F1, F2, -30.0)["iip3_dbm"]
    high = twotone.intercept(time, signal, F1, F2, -20.0)["iip3_dbm"]
    assert high - low == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("low_product, high_product, lower_side", [
    (1e-3, 1e-4, "iip3_low_dbm"),
    (1e-4, 1e-3, "iip3_high_dbm"),
])
def test_lower_side_is_picked(low_product, high_product, lower_side):
    time = window()
    signal = 0.1 + tones(time, [(F1, 1.0), (F2, 1.0), (90e6, low_product), (120e6, high_product),
                                (800e6, 0.05), (200e6, 0.02)])
    figures = twotone.intercept(time, signal, F1, F2, -25.0)
    expected = {"iip3_low_dbm": -25.0 - 20 * math.log10(low_product) / 2,
                "iip3_high_dbm": -25.0 - 20 * math.log10(high_product) / 2}
    assert figures["iip3_low_dbm"] == pytest.approx(expected["iip3_low_dbm"], abs=1e-6)
    assert figures["iip3_high_dbm"] == pytest.approx(expected["iip3_high_dbm"], abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(expected[lower_side], abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(min(expected.values()), abs=1e-6)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(low_product), abs=1e-6)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(high_product), abs=1e-6)


def test_each_product_against_its_adjacent_fundamental():
    time = window()
    signal = tones(time, [(F1, 1.0), (F2, 0.5), (90e6, 1e-3), (120e6, 1e-3)])
    figures = twotone.intercept(time, signal, F1, F2, -25.0)
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert figures["im3_high_dbc"] == pytest.approx(-60.0 - 20 * math.log10(0.5), abs=1e-6)
    assert figures["iip3_low_dbm"] == pytest.approx(5.0, abs=1e-6)
    assert figures["iip3_high_dbm"] == pytest.approx(5.0 - 10 * math.log10(2), abs=1e-6)


def test_window_of_non_whole_periods_fails():
    time = window(span=95e-9)
    with pytest.raises(twotone.TwoToneError, match="whole periods"):
        twotone.intercept(time, cubic(time, 0.01, 1.0, -0.5), F1, F2, -25.0)


def test_non_uniform_grid_fails():
    time = window()
    time[500:] += 0.5 * STEP
    with pytest.raises(twotone.TwoToneError, match="uniform"):
        twotone.intercept(time, cubic(time, 0.01, 1.0, -0.5), F1, F2, -25.0)


def test_missing_fundamental_fails():
    time = window()
    signal = tones(time, [(F1, 1.0), (90e6, 1e-3), (120e6, 1e-3)])
    with pytest.raises(twotone.TwoToneError, match="fundamental"):
        twotone.intercept(time, signal, F1, F2, -25.0)


def test_linear_output_has_no_finite_intercept():
    time = window()
    with pytest.raises(twotone.TwoToneError, match="finite intercept"):
        twotone.intercept(time, cubic(time, 0.01, 2.0, 0.0), F1, F2, -25.0)


def test_error_is_a_value_error():
    assert issubclass(twotone.TwoToneError, ValueError)


def write_run(folder, time, ifp, ifn, emf):
    np.savetxt(folder / "twotone.dat", np.column_stack([time, ifp, time, ifn]))
    (folder / "twotone_emf.txt").write_text(f"{emf}\n")


def run(folder, *names):
    return subprocess.run([sys.executable, SCRIPT, *names], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures_of(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.strip().splitlines())}


def test_command_on_a_cubic_run(tmp_path):
    # a run to 205 ns at 2 ps: the window is 100..200 ns, resampled at 1 ps; a start-up
    # transient before 100 ns must not count
    time = np.arange(0, 205e-9 + 1e-15, 2e-12)
    emf = 25.15e-3
    a1, a3 = 3.0, -1.5
    difference = cubic(time, 2 * emf, a1, a3) + np.where(time < 90e-9, 0.3, 0.0)
    write_run(tmp_path, time, 0.6 + difference / 2, 0.6 - difference / 2, emf)
    result = run(tmp_path, "twotone.dat", "twotone_emf.txt")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["tone_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm",
                             "im3_low_dbc", "im3_high_dbc"]
    amplitude = 2 * emf
    exact = dbm(amplitude) + 10 * math.log10(abs(a1 + 9 / 4 * a3 * amplitude ** 2)
                                             / (3 / 4 * abs(a3) * amplitude ** 2))
    assert figures["tone_dbm"] == pytest.approx(-25.0, abs=2e-3)
    assert figures["iip3_dbm"] == pytest.approx(exact, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(dbm(math.sqrt(4 / 3 * a1 / -a3)), abs=0.1)


def test_command_fails_without_the_second_tone(tmp_path):
    time = np.arange(0, 205e-9 + 1e-15, 2e-12)
    difference = tones(time, [(F1, 0.1), (90e6, 1e-4), (120e6, 1e-4), (F2, 1e-4)])
    write_run(tmp_path, time, difference / 2, -difference / 2, 25.15e-3)
    result = run(tmp_path, "twotone.dat", "twotone_emf.txt")
    assert result.returncode != 0
    assert "second tone" in result.stderr


@pytest.mark.parametrize("damage", ["no_wave", "no_emf", "garbled_wave", "garbled_emf",
                                    "two_columns", "short_run", "nan_wave", "zero_emf"])
def test_command_fails_on_bad_input(tmp_path, damage):
    time = np.arange(0, 205e-9 + 1e-15, 10e-12)
    difference = cubic(time, 0.05, 1.0, -0.5)
    write_run(tmp_path, time, difference / 2, -difference / 2, 25.15e-3)
    wave, emf = tmp_path / "twotone.dat", tmp_path / "twotone_emf.txt"
    if damage == "no_wave":
        wave.unlink()
    elif damage == "no_emf":
        emf.unlink()
    elif damage == "garbled_wave":
        wave.write_bytes(b"time v(ifp)\n\x00\xff garbage 1.0 2.0\nnot numbers at all\n")
    elif damage == "garbled_emf":
        emf.write_text("25.15m\n")
    elif damage == "two_columns":
        np.savetxt(wave, np.column_stack([time, difference]))
    elif damage == "short_run":
        keep = time < 95e-9
        np.savetxt(wave, np.column_stack([time[keep], difference[keep],
                                          time[keep], -difference[keep]]))
    elif damage == "nan_wave":
        text = wave.read_text().splitlines()
        text[5] = "nan nan nan nan"
        wave.write_text("\n".join(text) + "\n")
    elif damage == "zero_emf":
        emf.write_text("0\n")
    result = run(tmp_path, "twotone.dat", "twotone_emf.txt")
    assert result.returncode != 0
    assert result.stderr.startswith("twotone.py: ")
    assert result.stdout == ""


def test_command_usage():
    result = subprocess.run([sys.executable, SCRIPT, "only_one"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
