#!/usr/bin/env python3
"""VB and VDD against time after the start-up bench's supply ramp."""
import argparse

import numpy as np

from common import figure, load_run, measure, PlotError, run, save


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("startup", help="startup.dat of a startup run (VDD, VB, IFP, IFN)")
    parser.add_argument("reference", nargs="?", help="its startup_reference.dat")
    parser.add_argument("--out", default="doc/vb_startup.png")
    args = parser.parse_args(argv)

    time, (vdd, vb, _, _) = load_run(args.startup, 4)
    if args.reference:
        load_run(args.reference, 3)
    figures = measure.startup(args.startup, args.reference)
    print(", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))

    # VB is judged as its mean over each 10 ns window, because the switched load leaves a
    # 1.6 GHz sawtooth on it
    count = int(np.floor(time[-1] / measure.WINDOW_PERIOD_S + 1e-6))
    if count < 3:
        raise PlotError(f"{args.startup}: run too short")
    centres, means = [], []
    for index in range(count):
        start = index * measure.WINDOW_PERIOD_S
        _, (window,) = measure.uniform(time, [vb], start, start + measure.WINDOW_PERIOD_S, 1e-12)
        centres.append(start + measure.WINDOW_PERIOD_S / 2)
        means.append(float(np.mean(window)))
    final = figures["vb_final_v"]

    fig, ((whole,), (detail,)) = figure(2)
    whole.plot(1e6 * time, vdd, color="tab:gray", linewidth=1, label="VDD")
    whole.plot(1e6 * np.array(centres), means, color="tab:blue", linewidth=1.6,
               label="VB, 10 ns mean")
    whole.set_ylim(0, 1.1 * max(vdd))
    whole.set_ylabel("V")
    whole.legend(loc="center right", fontsize=8)

    detail.plot(1e6 * time, vb, color="tab:blue", linewidth=0.4, alpha=0.4, label="VB")
    detail.plot(1e6 * np.array(centres), means, color="tab:blue", linewidth=1.6,
                label="VB, 10 ns mean")
    detail.axhspan(0.99 * final, 1.01 * final, color="tab:green", alpha=0.3,
                   label="final VB ± 1 %")
    detail.axhline(1.10 * final, color="tab:red", linestyle="--", linewidth=1,
                   label="final VB + 10 %")
    detail.set_ylim(0.85 * final, 1.25 * final)
    detail.set_ylabel("VB (V)")
    detail.set_xlabel("time (us)")
    detail.set_xlim(0, 1e6 * time[-1])
    detail.legend(loc="upper right", fontsize=8, ncol=2)
    for axis in (whole, detail):
        axis.grid(True, alpha=0.4)
    save(fig, args.out)


if __name__ == "__main__":
    run(main)
