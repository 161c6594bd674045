#!/usr/bin/env python3
"""Small drawn cases for the two-rule check, one that breaks each rule and one that keeps it.

Run with a folder; each case is written there as NAME.gds.
"""
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOP_METAL2 = (8, 0), (10, 0), (134, 0)


def rectangles(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]


CASES = {
    # N+ Activ 5 um long, its far end 24 um from the tie
    "lu_far": tie(0, 0) + [(ACTIV, (20, 0, 25, 1))],
    # the same device 15 um away, and one far away inside an n-well
    "lu_near": tie(0, 0) + [(ACTIV, (11, 0, 16, 1)),
                            (ACTIV, (60, 0, 65, 1)), (NWELL, (59, -1, 66, 2))],
    # Metal1 0.5 um wide, a minimum line 0.2 um beside it over 5 um
    "m1_close": [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.7, 5, 0.86))],
    # 0.25 um beside it, and 0.2 um beside a run of only 0.8 um
    "m1_apart": [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.75, 5, 0.91)),
                 (METAL1, (0, -0.36, 0.8, -0.2))],
    # Metal2 12 um square, a line 0.4 um away over 12 um
    "m2_huge_close": [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.4, 12, 12.6))],
    "m2_huge_apart": [(METAL2, (0, 0, 12, 12)), (METAL2, (0, 12.65, 12, 12.85))],
    # TopMetal2 6 um wide and 60 um long, a 2 um line 4 um away
    "tm2_close": [(TOP_METAL2, (0, 0, 60, 6)), (TOP_METAL2, (0, 10, 60, 12))],
    "tm2_apart": [(TOP_METAL2, (0, 0, 60, 6)), (TOP_METAL2, (0, 11.5, 60, 13.5))],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        rectangles(folder, name, shapes)


if __name__ == "__main__":
    main(sys.argv[1])
