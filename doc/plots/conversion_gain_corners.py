#!/usr/bin/env python3
"""Conversion gain at each corner from a signoff values.csv."""
import argparse
import csv
import os
import tomllib

from common import figure, PlotError, ROOT, run, save

LIMITS = os.path.join(ROOT, "signoff", "ebemix.limits.toml")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/ebemix/spec/values.csv")
    parser.add_argument("--out", default="doc/conversion_gain_corners.png")
    args = parser.parse_args(argv)

    with open(LIMITS, "rb") as limits_file:
        limits = tomllib.load(limits_file)
    rows = [row for row in limits["spec"] if row["name"] == "conversion_gain"]
    conditions = {corner["name"]: f"{corner['name']}\n{corner['vdd']:.2f} V, {corner['temp']} C"
                  for corner in limits["corner"]}
    if len(rows) != 1 or "min" not in rows[0]:
        raise PlotError(f"{LIMITS}: no single conversion_gain row with a minimum")
    minimum = rows[0]["min"]

    corners, gains = [], []
    with open(args.values, newline="") as values_file:
        for record in csv.DictReader(values_file):
            if record["row"] != "conversion_gain":
                continue
            if record["unit"] != "dB":
                raise PlotError(f"{args.values}: conversion_gain in {record['unit']!r}")
            corners.append(record["where"])
            gains.append(float(record["value"]))
    if not corners:
        raise PlotError(f"{args.values}: no conversion_gain row")
    for corner, gain in zip(corners, gains):
        print(f"{corner}  {gain:.2f} dB")

    fig, axes = figure()
    axis = axes[0][0]
    bars = axis.bar([conditions[corner] for corner in corners], gains, color="tab:blue", width=0.6)
    axis.bar_label(bars, fmt="%.2f dB", padding=2)
    axis.axhline(minimum, color="tab:red", linestyle="--",
                 label=f"specification's minimum, {minimum:g} dB")
    axis.legend(loc="upper left")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_ylim(0, 1.15 * max(gains))
    axis.grid(True, axis="y", alpha=0.4)
    save(fig, args.out)


if __name__ == "__main__":
    run(main)
