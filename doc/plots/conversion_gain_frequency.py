#!/usr/bin/env python3
"""Conversion gain against RF frequency from a conv run swept over rf_hz."""
import argparse
import glob
import math
import os

from common import figure, load_run, measure, PlotError, run, save

RF_MHZ = list(range(825, 1001, 25))
LO_MHZ = measure.LO_HZ / 1e6
WINDOW_S = 40e-9


def gain_at(path, rf_hz):
    time, (ifp, ifn, rfp, rfn) = load_run(path, 4)
    start, stop = measure.last_window(time, WINDOW_S)
    grid, (ifp, ifn, rfp, rfn) = measure.uniform(time, [ifp, ifn, rfp, rfn], start, stop, 1e-12)
    rf = rfp - rfn
    if_amplitude = abs(measure.tone(grid, ifp - ifn, rf_hz - measure.LO_HZ))
    rf_amplitude = abs(measure.tone(grid, rf, rf_hz))

    # A run that did not take rf_hz still drives 900 MHz, and its gain would read as noise.
    if rf_hz != measure.RF_HZ and rf_amplitude < 10 * abs(measure.tone(grid, rf, measure.RF_HZ)):
        raise PlotError(f"{path}: no RF tone at {rf_hz / 1e6:.0f} MHz")
    if if_amplitude <= 0 or rf_amplitude <= 0:
        raise PlotError(f"{path}: no IF or no RF tone")
    return 20 * math.log10(if_amplitude / rf_amplitude)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", nargs="?", default="build/plots/conv_sweep",
                        help="signoff sim --out folder of the swept conv run")
    parser.add_argument("--out", default="doc/conversion_gain_frequency.png")
    args = parser.parse_args(argv)

    gains = []
    for rf_mhz in RF_MHZ:
        folders = glob.glob(os.path.join(args.sweep, "spec", "conv", f"*rf_hz_{rf_mhz}meg"))
        if len(folders) != 1:
            raise PlotError(f"{args.sweep}: expected one conv run at rf_hz={rf_mhz}meg, "
                            f"found {len(folders)}")
        gains.append(gain_at(os.path.join(folders[0], "conv.dat"), rf_mhz * 1e6))
        print(f"RF {rf_mhz} MHz  IF {rf_mhz - LO_MHZ:.0f} MHz  gain {gains[-1]:.2f} dB")

    fig, axes = figure()
    axis = axes[0][0]
    axis.plot(RF_MHZ, gains, "o-", color="tab:blue")
    axis.set_xlabel(f"RF frequency (MHz), LO {LO_MHZ:.0f} MHz")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_xticks(RF_MHZ)
    axis.set_ylim(math.floor(min(gains)) - 1, math.ceil(max(gains)) + 1)
    top = axis.secondary_xaxis("top", functions=(lambda rf: rf - LO_MHZ,
                                                          lambda fif: fif + LO_MHZ))
    top.set_xlabel("IF frequency (MHz)")
    axis.grid(True, alpha=0.4)
    save(fig, args.out)


if __name__ == "__main__":
    run(main)
