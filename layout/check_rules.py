#!/usr/bin/env python3
"""Two SG13G2 rules measured on a GDS: latch-up tie distance (LU.b) and wide-metal spacing.

Every part of N+ Activ outside an n-well must lie within 20 um of a substrate tie, and
the space beside a wide line grows with its width and parallel run. The script prints
each violation and exits 1 on any, or 2 when the file can't be read.
"""
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0

# layer, width above which the line is wide, space beside it over a run above 1 um
WIDE = [
    ("Metal1", (8, 0), 0.30, 0.22),
    ("Metal2", (10, 0), 0.39, 0.24),
    ("Metal3", (30, 0), 0.39, 0.24),
    ("Metal4", (50, 0), 0.39, 0.24),
    ("Metal5", (67, 0), 0.39, 0.24),
]
# width and run both above 10 um need 0.6 um on Metal1 to Metal5
HUGE = (10.0, 10.0, 0.6)
TOP_METAL2 = ((134, 0), 5.0, 50.0, 5.0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(layout, value):
    return int(round(value / layout.dbu))


def tie_distance(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    # One growth with cut corners lies inside the true 20 um circle around a tie, so a
    # point near a corner may be reported that is just in reach, never the reverse.
    reach = ties.sized(um(layout, TIE_REACH), um(layout, TIE_REACH), 2)
    far = n_plus - reach
    return [("LU.b", "N+ Activ more than %g um from a substrate tie" % TIE_REACH,
             polygon.bbox()) for polygon in far.each()]


def wide_lines(lines, layout, width):
    # the parts of a layer wider than width, by the opening of the merged shapes
    half = um(layout, width) / 2
    return lines.sized(-half).sized(half) & lines


def spacing_faults(layout, cell, name, lines, wide, space, run):
    faults = []
    if wide.is_empty():
        return faults
    pairs = lines.separation_check(wide, um(layout, space), whole_edges=False,
                                   min_projection=um(layout, run) + 1)
    for pair in pairs.each():
        faults.append((name, "space below %g um beside a wide line" % space,
                       pair.bbox()))
    return faults


def wide_spacing(layout, cell):
    faults = []
    for name, layer, width, space in WIDE:
        lines = region(layout, cell, layer)
        if lines.is_empty():
            continue
        faults += spacing_faults(layout, cell, name, lines,
                                 wide_lines(lines, layout, width), space, 1.0)
        huge_width, huge_run, huge_space = HUGE
        faults += spacing_faults(layout, cell, name, lines,
                                 wide_lines(lines, layout, huge_width), huge_space,
                                 huge_run)
    layer, width, run, space = TOP_METAL2
    lines = region(layout, cell, layer)
    if not lines.is_empty():
        faults += spacing_faults(layout, cell, "TopMetal2", lines,
                                 wide_lines(lines, layout, width), space, run)
    return faults


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_rules.py FILE.gds")
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[1])
    except Exception as error:
        print("check_rules: can't read %s: %s" % (arguments[1], error))
        return 2
    tops = layout.top_cells()
    if len(tops) != 1:
        print("check_rules: %s has %d top cells, one expected" % (arguments[1], len(tops)))
        return 2
    top = tops[0]
    if top.bbox().empty():
        print("check_rules: %s is empty" % arguments[1])
        return 2

    faults = tie_distance(layout, top) + wide_spacing(layout, top)
    for rule, text, box in faults:
        centre = box.center()
        print("%s: %s at (%.3f, %.3f)" % (rule, text, centre.x * layout.dbu,
                                         centre.y * layout.dbu))
    print("check_rules: %s, %d violations" % (top.name, len(faults)))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
