# Shared set-up for the datasheet plots
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# 640 x 400 px keeps every picture well under 80 kB
SIZE_INCHES = (6.4, 4.0)
DPI = 100
LARGEST_BYTES = 80_000

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}


class PlotError(Exception):
    pass


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise PlotError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def load_run(path, columns):
    """A wrdata file that must reach the stop time of the tran before it in run.sp.

    ngspice goes on to wrdata after a failed tran and writes what it has, so a short
    file would otherwise pass as a run whose last window is earlier.
    """
    deck = os.path.join(os.path.dirname(path), "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"{deck}: no such deck beside {path}")
    stop = None
    for line in open(deck):
        words = line.split()
        if words[:1] == ["tran"] and len(words) >= 3:
            stop = spice_number(words[2])
        elif words[:2] == ["wrdata", os.path.basename(path)]:
            break
    else:
        raise PlotError(f"{deck}: writes no {os.path.basename(path)}")
    if stop is None:
        raise PlotError(f"{deck}: no tran before {os.path.basename(path)}")
    time, signals = measure.load(path, columns)
    if time[-1] < stop * (1 - 1e-6):
        raise PlotError(f"{path}: ends at {time[-1]:.4e} s, before the tran's stop at {stop:.4e} s")
    return time, signals


def figure(rows=1):
    return plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > LARGEST_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {LARGEST_BYTES}")
    print(f"{path}: {size} bytes")


def run(main):
    """Call main with the arguments; anything unread or unmeasured exits non-zero."""
    name = os.path.basename(sys.argv[0])
    try:
        main(sys.argv[1:])
    except (PlotError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
