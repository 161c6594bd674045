#!/usr/bin/env python3
"""Third-order intercept of a mixer from two equal tones at its output.

Two equal RF tones give IF fundamentals at f1 < f2 and third-order products at
2*f1 - f2 and 2*f2 - f1. A rectangular DFT over a window of whole periods of every
one of them gives exact bins. Each side's input intercept is the tone's available
power plus half the fundamental's lead over its adjacent product; the lower side is
the figure.

As a command, `python3 model/twotone.py WAVEFILE EMFFILE` reads an ngspice wrdata file
with columns time v(IFP) time v(IFN) and a file with the RF EMF per half in volts,
both relative to $SIGNOFF_DIR when signoff runs it, and prints `name = value` lines.
Anything it cannot read or measure exits non-zero with a message, never a default.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

IF_LOW_HZ = 100e6
IF_HIGH_HZ = 110e6
WINDOW_S = 100e-9
# the level a tone of the intercept rows, in the model bench and in benches/twotone.sp's
# row runs: EMF 25.15 mV a half, -25.0 dBm available
TONE_EMF_V = 25.15e-3
STEP_S = 1e-12
SOURCE_OHM = 100.0
# an amplitude at or below this fraction of the signal's peak counts as zero: the
# rounding floor of a double-precision DFT over some 1e5 points lies well below it
ZERO_FRACTION = 1e-12
# the command's check that both tones reached the output
BALANCE_DB = 3.0


class TwoToneError(ValueError):
    pass


def available_dbm(emf_half_v, source_ohm=SOURCE_OHM):
    """Available power, in dBm, of a differential source of two halves.

    Each half has an EMF of amplitude emf_half_v, so the EMF difference has
    amplitude 2 * emf_half_v; into a matched load of source_ohm (both halves) that
    is (2 * emf_half_v)**2 / (8 * source_ohm). 4.472 mV per half is -40 dBm.
    """
    emf = np.asarray(emf_half_v, dtype=float)
    ohm = float(source_ohm)
    if not (math.isfinite(ohm) and ohm > 0):
        raise TwoToneError(f"source resistance {source_ohm!r} is not a positive number")
    if not np.all(np.isfinite(emf)) or np.any(emf <= 0):
        raise TwoToneError(f"EMF {emf_half_v!r} is not a positive amplitude")
    dbm = 10 * np.log10((2 * emf) ** 2 / (8 * ohm) / 1e-3)
    return float(dbm) if dbm.ndim == 0 else dbm


def measured(step, *arguments):
    """One of measure.py's steps, its failure raised as this module's error."""
    try:
        return step(*arguments)
    except measure.MeasureError as error:
        raise TwoToneError(str(error)) from None


def _tone(grid, signal, frequency):
    return measured(measure.tone, grid, signal, frequency)


def intercept(grid, signal, f1_hz, f2_hz, tone_dbm):
    """Input intercept from two equal output tones at f1_hz < f2_hz.

    grid is a uniform time grid over a window of whole periods of f1, f2 and both
    products (its span counts the last step), signal the output on it, tone_dbm the
    available power of each input tone. Returns iip3_dbm (the lower side),
    iip3_low_dbm and iip3_high_dbm, and each product against its adjacent
    fundamental, im3_low_dbc (2*f1 - f2 against f1) and im3_high_dbc (2*f2 - f1
    against f2).
    """
    grid = np.asarray(grid, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if grid.ndim != 1 or grid.shape != signal.shape or len(grid) < 16:
        raise TwoToneError("grid and signal must be one-dimensional, of one length, "
                           "at least 16 points")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(signal))):
        raise TwoToneError("grid or signal holds a value that is not a number")
    steps = np.diff(grid)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise TwoToneError("grid is not uniform and increasing")
    f1, f2, tone_dbm = float(f1_hz), float(f2_hz), float(tone_dbm)
    if not (0 < f1 < f2 < 2 * f1) or not all(map(math.isfinite, (f1, f2, tone_dbm))):
        raise TwoToneError(f"need 0 < f1 < f2 < 2*f1 and a finite tone power, "
                           f"got {f1_hz!r}, {f2_hz!r}, {tone_dbm!r}")
    low_hz, high_hz = 2 * f1 - f2, 2 * f2 - f1
    fundamental_low, fundamental_high, product_low, product_high = (
        abs(_tone(grid, signal, frequency)) for frequency in (f1, f2, low_hz, high_hz))
    floor = ZERO_FRACTION * float(np.max(np.abs(signal)))
    for name, amplitude in (("fundamental at f1", fundamental_low),
                            ("fundamental at f2", fundamental_high)):
        if amplitude <= floor:
            raise TwoToneError(f"no {name}")
    for name, amplitude in (("product at 2*f1 - f2", product_low),
                            ("product at 2*f2 - f1", product_high)):
        if amplitude <= floor:
            raise TwoToneError(f"no {name}, so no finite intercept")
    im3_low = 20 * math.log10(product_low / fundamental_low)
    im3_high = 20 * math.log10(product_high / fundamental_high)
    iip3_low = tone_dbm - im3_low / 2
    iip3_high = tone_dbm - im3_high / 2
    return {"iip3_dbm": min(iip3_low, iip3_high),
            "iip3_low_dbm": iip3_low, "iip3_high_dbm": iip3_high,
            "im3_low_dbc": im3_low, "im3_high_dbc": im3_high}


def load_wave(path):
    """IFP - IFN from a wrdata file with columns time v(IFP) time v(IFN)."""
    if not os.path.isfile(path):
        raise TwoToneError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TwoToneError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 16 or data.shape[1] != 4:
        raise TwoToneError(f"{path}: expected 4 columns (time v(IFP) time v(IFN)) and a "
                           f"waveform, got {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise TwoToneError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or np.any(data[:, 2] != time):
        raise TwoToneError(f"{path}: time does not increase, or its two time columns differ")
    return time, data[:, 1] - data[:, 3]


def read_emf(path):
    """The RF EMF per half, one positive number alone in a text file."""
    value = measured(measure.read_value, path)
    if not value > 0:
        raise TwoToneError(f"{path}: expected one positive number, the EMF per half in volts")
    return value


def last_window(time, signal, length=WINDOW_S, step=STEP_S):
    """The window of the given length that ends on the run's last whole 10 ns step,
    resampled onto a uniform grid of the given step."""
    start, stop = measure.last_window(time, length)
    grid, (signal,) = measured(measure.uniform, time, [signal], start, stop, step)
    return grid, signal


def analyse(wave_path, emf_path):
    return analyse_wave(wave_path, read_emf(emf_path))


def analyse_wave(wave_path, emf):
    """Intercept figures of a two-tone wave file at a known EMF per half."""
    time, difference = load_wave(wave_path)
    grid, difference = last_window(time, difference)
    tone_dbm = available_dbm(emf)
    figures = intercept(grid, difference, IF_LOW_HZ, IF_HIGH_HZ, tone_dbm)
    balance = 20 * math.log10(abs(_tone(grid, difference, IF_LOW_HZ))
                              / abs(_tone(grid, difference, IF_HIGH_HZ)))
    if abs(balance) > BALANCE_DB:
        raise TwoToneError(f"the fundamentals differ by {balance:.3g} dB, more than "
                           f"{BALANCE_DB} dB: is the second tone there?")
    return {"tone_dbm": tone_dbm, **figures}


def main(argv):
    if len(argv) != 3:
        print("usage: twotone.py WAVEFILE EMFFILE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(os.path.join(folder, argv[1]), os.path.join(folder, argv[2]))
    except TwoToneError as error:
        print(f"twotone.py: {error}", file=sys.stderr)
        return 1
    for name in ("tone_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm",
                 "im3_low_dbc", "im3_high_dbc"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
