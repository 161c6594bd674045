#!/usr/bin/env python3
"""The model's two-tone output against tone level, with the transistor runs as points."""
import argparse
import glob
import math
import os
import sys

import numpy as np

from common import ROOT, figure, load_run, measure, PlotError, run, save

sys.path.insert(0, os.path.join(ROOT, "model"))
import model  # noqa: E402
import twotone  # noqa: E402

LEVELS_DBM = list(range(-45, -9, 5))
FUNDAMENTAL_HZ, PRODUCT_HZ = 100e6, 90e6


def output_dbv(grid, signal):
    return [20 * math.log10(abs(measure.tone(grid, signal, frequency)))
            for frequency in (FUNDAMENTAL_HZ, PRODUCT_HZ)]


def model_curve(folder):
    rows = []
    for level in LEVELS_DBM:
        emf = 10 ** ((level - twotone.available_dbm(1.0)) / 20)
        time, output, _ = model.run_model(folder, f"plot_{-level}", emf, emf,
                                          model.TWO_TONE_WINDOW_PS)
        rows.append(output_dbv(time - time[0], output))
    return np.array(rows)


def transistor_points(folder):
    points = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "twotone", "*", "twotone.dat"))):
        emf_path = os.path.join(os.path.dirname(path), "twotone_emf.txt")
        level = twotone.available_dbm(float(open(emf_path).read().split()[0]))
        time, (ifp, ifn) = load_run(path, 2)
        start, stop = measure.last_window(time, 100e-9)
        grid, (ifp, ifn) = measure.uniform(time, [ifp, ifn], start, stop, 1e-12)
        points.append([level] + output_dbv(grid, ifp - ifn))
    if not points:
        raise PlotError(f"{folder}: no twotone run")
    return np.array(points)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_run", help="a model bench's run folder (spec/model/CORNER)")
    parser.add_argument("twotone_runs", nargs="+", help="signoff sim --out folders of twotone")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/two_tone.png")
    args = parser.parse_args(argv)

    curve = model_curve(args.model_run)
    points = np.concatenate([transistor_points(folder) for folder in args.twotone_runs])
    fig, axes = figure()
    axis = axes[0][0]
    axis.plot(LEVELS_DBM, curve[:, 0], "-", color="tab:blue", label="model, IF at 100 MHz")
    axis.plot(LEVELS_DBM, curve[:, 1], "-", color="tab:red", label="model, product at 90 MHz")
    axis.plot(points[:, 0], points[:, 1], "o", color="tab:blue", label="transistors, 100 MHz")
    axis.plot(points[:, 0], points[:, 2], "s", color="tab:red", label="transistors, 90 MHz")
    axis.set_xlabel(f"available power per tone (dBm), {args.corner}")
    axis.set_ylabel("IFP - IFN amplitude (dBV)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    save(fig, args.out)


if __name__ == "__main__":
    run(main)
