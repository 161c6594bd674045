#!/usr/bin/env python3
"""Spectrum of the differential IF with 20 mV at 10 MHz on VDD, from ripple runs."""
import argparse
import math

import numpy as np

from common import figure, load_run, measure, PlotError, run, save

WINDOW_S = 100e-9
STEP_S = 1e-12
SHOWN_HZ = 300e6
FLOOR_DBC = -110
MARKED_HZ = (measure.IF_HZ - measure.SUPPLY_TONE_HZ, measure.IF_HZ,
             measure.IF_HZ + measure.SUPPLY_TONE_HZ)


def spectrum(path):
    """Line amplitudes over the last 100 ns in dB against the IF carrier, 10 MHz bins."""
    time, (ifp, ifn) = load_run(path, 2)
    start, stop = measure.last_window(time, WINDOW_S)
    grid, (ifp, ifn) = measure.uniform(time, [ifp, ifn], start, stop, STEP_S)
    difference = ifp - ifn
    carrier = abs(measure.tone(grid, difference, measure.IF_HZ))
    if carrier <= 0:
        raise PlotError(f"{path}: no IF carrier")
    lines = 2 * np.abs(np.fft.rfft(difference)) / len(difference)
    frequencies = np.fft.rfftfreq(len(difference), STEP_S)
    shown = (frequencies > 0) & (frequencies <= SHOWN_HZ)
    relative = 20 * np.log10(np.maximum(lines[shown] / carrier, 10 ** (FLOOR_DBC / 20)))
    marked = [20 * math.log10(abs(measure.tone(grid, difference, frequency)) / carrier)
              for frequency in MARKED_HZ]
    return frequencies[shown], relative, marked, carrier


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=RIPPLE_DAT",
                        help="one panel a run, e.g. tt=build/plots/ripple_tt/spec/ripple/tt/ripple.dat")
    parser.add_argument("--out", default="doc/if_spectrum.png")
    args = parser.parse_args(argv)

    panels = []
    for item in args.runs:
        label, separator, path = item.partition("=")
        if not separator or not label or not path:
            raise PlotError(f"{item!r}: expected LABEL=PATH")
        frequencies, relative, marked, carrier = spectrum(path)
        figures = measure.sidebands(path)
        print(f"{label}: IF {1e3 * carrier:.2f} mV, lower {marked[0]:.1f} dBc, "
              f"upper {marked[2]:.1f} dBc, "
              + ", ".join(f"{name} = {value:.2f}" for name, value in figures.items()))
        panels.append((label, frequencies, relative, marked))

    fig, axes = figure(len(panels))
    for (label, frequencies, relative, marked), (axis,) in zip(panels, axes):
        axis.vlines(frequencies / 1e6, FLOOR_DBC, relative, color="tab:blue", linewidth=1.2)
        axis.plot(frequencies / 1e6, relative, "o", color="tab:blue", markersize=2.5)
        for frequency, level in zip(MARKED_HZ, marked):
            axis.plot(frequency / 1e6, level, "o", color="tab:red", markersize=5)
            if frequency != measure.IF_HZ:
                side = 1 if frequency > measure.IF_HZ else -1
                axis.annotate(f"{level:.1f}", (frequency / 1e6, level), xytext=(side * 6, 4),
                              textcoords="offset points", ha="left" if side > 0 else "right",
                              fontsize=8, color="tab:red")
        axis.set_ylim(FLOOR_DBC, 10)
        axis.set_yticks(range(-100, 1, 20))
        axis.set_ylabel("dBc")
        axis.text(0.99, 0.92, label, transform=axis.transAxes, ha="right", va="top")
        axis.grid(True, alpha=0.4)
    axes[-1][0].set_xlabel("frequency of v(IFP) - v(IFN) (MHz)")
    axes[-1][0].set_xlim(0, SHOWN_HZ / 1e6)
    save(fig, args.out)


if __name__ == "__main__":
    run(main)
