# Ebemix quad layout on the SG13G2 PCells, written to build/layout/quad.gds
import os
import pya

OUTPUT = os.environ.get("QUAD_GDS", "build/layout/quad.gds")
LIBRARY = "SG13_dev"

# GDS layers of the kit's layer map
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "TopMetal2": (134, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("quad")
library = pya.Library.library_by_name(LIBRARY)


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    top.shapes(index).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                     nm(max(x1, x2)), nm(max(y1, y2))))


def wire_h(layer, x1, x2, y, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def wire_v(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, text, x, y):
    index = layout.layer(*TEXT[layer])
    top.shapes(index).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def via(x, y, lower, upper):
    # Pads of 0.39 um keep a lone middle pad above the 0.144 um2 minimum area
    # and still below the 0.39 um wide-metal width.
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        half = 0.145 if level in (first, last) else 0.195
        box(METALS[level], x - half, y - half, x + half, y + half)
    for level in range(first, last):
        box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(name, params, x, y, rotation=0):
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    trans = pya.Trans(rotation, False, nm(x), nm(y))
    top.insert(pya.CellInstArray(variant, trans))
    return layout.cell(variant)


def strips(cell, x):
    # source and drain Metal1 strips of a placed MOS PCell, left to right
    index = layout.layer(*LAYERS["Metal1"])
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        edge = shapes.shape().bbox().transformed(shapes.trans())
        found.add((edge.left + edge.right) / 2000)
        shapes.next()
    return [x + centre for centre in sorted(found)]


def gate_bar(x, y_activ, fingers, pitch, length, up, tied=False):
    # Poly bar across the finger ends with one row of contacts and Metal1 on top.
    # It starts at the fingers' 0.18 um end caps to keep its space to Activ.
    left = x + 0.34
    right = left + (fingers - 1) * pitch + length
    sign = 1 if up else -1
    box("GatPoly", left, y_activ + sign * 0.18, right, y_activ + sign * 0.54)
    middle = y_activ + sign * 0.36
    count = int((right - left - 0.14) / 0.36)
    start = (left + right) / 2 - (count - 1) * 0.18
    for number in range(count):
        cx = start + number * 0.36
        box("Cont", cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
    box("Metal1", x + 0.07 if tied else left, middle - 0.15, right, middle + 0.15)
    return middle, right


def nmos_half(width, length, fingers, x, y, y_tap, y_bar, y_tie, dummy):
    # Sources strapped down to the tap row; a dummy's gate bar and drains go there too.
    cell = place("nmos", {"w": width, "l": "%gu" % length, "ng": str(fingers)}, x, y)
    columns = strips(cell, x)
    pitch = length + FINGER_SPACE
    middle, bar_end = gate_bar(x, y_bar, fingers, pitch, length, True, dummy)
    for number, cx in enumerate(columns):
        if number % 2 == 0 or dummy:
            wire_v("Metal1", cx, y_tap + 0.5, y + 0.5, 0.16)
    if dummy:
        wire_v("Metal1", columns[0], y_tie, middle + 0.15, 0.16)
    return columns, middle, bar_end


# Floorplan, in um
PITCH = 9.0          # one column a slot
ORDER = [0, 1, 2, 4, 3, 3, 4, 2, 1, 0]   # 0 is a dummy
DRAIN = {1: "IFPC", 4: "IFPC", 2: "IFNC", 3: "IFNC"}
PHASE = {1: "LOA", 2: "LOA", 3: "LOB", 4: "LOB"}
LEFT, RIGHT = -14.5, len(ORDER) * PITCH + 0.5
SPINE = 6.15         # column offset of the gate spine
FINGER_SPACE = 0.38  # poly pitch less the gate length in the PCells

Y_IF = {"IFPC": -3.0, "IFNC": -3.8}
Y_TAP_T = -2.0       # substrate tie under the transconductors
Y_T = 0.0            # transconductor halves, 4.75 um fingers
Y_TAP_N = 6.0
Y_N = 7.5            # inverter pull-down halves, 2 um fingers
Y_GATE = {1: 5.8, 2: 7.0, 3: 8.2, 4: 9.4}
Y_LO = {"LOA": 11.0, "LOB": 11.8}
Y_K = {1: 12.6, 2: 13.4, 3: 14.2, 4: 15.0}
Y_P = 17.0           # inverter pull-up halves, 4 um fingers
Y_TAP_P = 22.0
Y_CC = 26.6          # RF coupling capacitors
CC_SIZE = 22.0       # RF coupling capacitor side, as in cells/quad.sp
CC_PITCH = CC_SIZE + 3.0
KICK_R_LENGTH = 2.0  # kick resistor, as in cells/quad.sp
Y_CK = 52.0          # kick capacitors

# substrate ties and the n-well tie, full width
place("ptap1", {"w": "%gu" % (RIGHT - LEFT), "l": "1u"}, LEFT, Y_TAP_T)
place("ptap1", {"w": "%gu" % (RIGHT - LEFT), "l": "1u"}, LEFT, Y_TAP_N)
place("ntap1", {"w": "%gu" % (RIGHT + 0.5), "l": "1u"}, -0.5, Y_TAP_P)
box("NWell", -1.0, Y_P - 1.0, RIGHT + 0.5, Y_TAP_P + 1.5)
label("Metal1", "VSS", LEFT + 1.0, Y_TAP_T + 0.5)
for x in (LEFT + 0.3, RIGHT - 0.3):
    wire_v("Metal1", x, Y_TAP_T + 0.5, Y_TAP_N + 0.5)
label("Metal1", "VB", 1.0, Y_TAP_P + 0.5)

# horizontal Metal3 tracks, each of a kind the same length
for net, y in Y_IF.items():
    wire_h("Metal3", -0.5, RIGHT, y)
    label("Metal3", net, -0.3, y)
for index, y in Y_GATE.items():
    wire_h("Metal3", -0.5, RIGHT, y)
    label("Metal3", "G%d" % index, -0.3, y)
for net, y in Y_LO.items():
    wire_h("Metal3", -0.5, RIGHT, y)
    label("Metal3", net, -0.3, y)
for index, y in Y_K.items():
    wire_h("Metal3", LEFT, RIGHT, y)
    label("Metal3", "K%d" % index, LEFT + 0.2, y)

for slot, index in enumerate(ORDER):
    x = slot * PITCH
    spine = x + SPINE

    # transconductor half, 19 um in 4 fingers
    columns, middle, bar_end = nmos_half("19u", 0.26, 4, x, Y_T, Y_TAP_T, Y_T + 4.75, Y_T + 4.0,
                                         index == 0)
    if index != 0:
        box("Metal1", bar_end - 0.02, middle - 0.15, spine + 0.15, middle + 0.15)
        via(spine, middle, "Metal1", "Metal2")
        for cx in columns[1::2]:
            via(cx, Y_T + 0.5, "Metal1", "Metal2")
        wire_h("Metal2", columns[1] - 0.15, columns[-2] + 0.15, Y_T + 0.5)
        wire_v("Metal2", columns[1], Y_IF[DRAIN[index]], Y_T + 0.5)
        via(columns[1], Y_IF[DRAIN[index]], "Metal2", "Metal3")

    # pull-down half, 4 um in 2 fingers
    columns, middle, _ = nmos_half("4u", 0.13, 2, x, Y_N, Y_TAP_N, Y_N + 2.0, Y_N + 1.5,
                                   index == 0)
    if index != 0:
        box("Metal1", x + 0.34, middle - 0.15, x + 3.0, middle + 0.15)
        via(x + 2.8, middle, "Metal1", "Metal2")
        wire_v("Metal2", x + 2.8, middle, Y_LO[PHASE[index]])
        via(x + 2.8, Y_LO[PHASE[index]], "Metal2", "Metal3")
        via(columns[1], Y_N + 1.0, "Metal1", "Metal2")
        wire_h("Metal2", columns[1] - 0.15, spine + 0.15, Y_N + 1.0)

    # pull-up half in the n-well on VB, 32 um in 8 fingers
    cell = place("pmos", {"w": "32u", "l": "0.13u", "ng": "8"}, x, Y_P)
    columns = strips(cell, x)
    middle, _ = gate_bar(x, Y_P, 8, 0.13 + FINGER_SPACE, 0.13, False, index == 0)
    for number, cx in enumerate(columns):
        if number % 2 == 0 or index == 0:
            wire_v("Metal1", cx, Y_P + 3.5, Y_TAP_P + 0.5, 0.16)
    if index == 0:
        wire_v("Metal1", columns[0], middle - 0.15, Y_P + 0.5, 0.16)
        continue
    via(x + 2.2, middle, "Metal1", "Metal2")
    wire_v("Metal2", x + 2.2, Y_K[index], middle)
    via(x + 2.2, Y_K[index], "Metal2", "Metal3")
    for cx in columns[1::2]:
        via(cx, Y_P + 0.6, "Metal1", "Metal2")
    wire_h("Metal2", columns[1] - 0.15, spine + 0.15, Y_P + 0.6)

    # gate spine from the transconductor gate up to the pull-up drains
    wire_v("Metal2", spine, Y_T + 4.75, Y_P + 0.75)
    via(spine, Y_GATE[index], "Metal2", "Metal3")

# RF coupling capacitors in the order 1 3 2 4, each on its own Metal4 riser
CC_ORDER = [1, 3, 2, 4]
for position, index in enumerate(CC_ORDER):
    x = 1.0 + position * CC_PITCH
    place("cmim", {"w": "%gu" % CC_SIZE, "l": "%gu" % CC_SIZE}, x, Y_CC)
    riser = x + CC_SIZE / 2
    via(riser, Y_GATE[index], "Metal3", "Metal4")
    wire_v("Metal4", riser, Y_GATE[index], Y_CC - 0.3)
    via(riser, Y_CC - 0.3, "Metal4", "Metal5")

# kick capacitors in the order 1 2 3 4, their risers between the coupling capacitors
for position, index in enumerate([1, 2, 3, 4]):
    x = 3.0 + position * CC_PITCH
    place("cmim", {"w": "16u", "l": "16u"}, x, Y_CK)
    riser = -1.0 if position == 0 else -0.5 + position * CC_PITCH
    via(riser, Y_K[index], "Metal3", "Metal4")
    wire_v("Metal4", riser, Y_K[index], Y_CK)
    wire_h("Metal4", riser - 0.15, x + 1.0, Y_CK - 0.15)
    via(x + 0.85, Y_CK - 0.15, "Metal4", "Metal5")

# RF and kick inputs on TopMetal2 straps over the top plates
STRAPS = [("RFP", 1.0, 1.0 + CC_PITCH, Y_CC, CC_SIZE),
          ("RFN", 1.0 + 2 * CC_PITCH, 1.0 + 3 * CC_PITCH, Y_CC, CC_SIZE),
          ("KA", 3.0, 3.0 + CC_PITCH, Y_CK, 16.0),
          ("KB", 3.0 + 2 * CC_PITCH, 3.0 + 3 * CC_PITCH, Y_CK, 16.0)]
for net, first, second, y, size in STRAPS:
    centre = y + size / 2
    box("TopMetal2", first + 2.0, centre - 1.5, second + size - 2.0, centre + 1.5)
    label("TopMetal2", net, first + 3.0, centre)
    for x in (first, second):
        for step in (-1.0, 1.0):
            cx = x + size / 2 + step
            box("TopVia2", cx - 0.45, centre - 0.45, cx + 0.45, centre + 0.45)

# kick resistors from each K to VSS, left of the array
for index in (1, 2, 3, 4):
    x = LEFT + 0.5 + (index - 1) * 3.2
    place("rppd", {"w": "2u", "l": "%gu" % KICK_R_LENGTH, "b": "0"}, x, 8.0)
    wire_v("Metal1", x + 1.0, Y_TAP_N + 0.5, 8.0 - 0.28, 0.3)
    head = 8.0 + KICK_R_LENGTH + 0.28
    via(x + 1.0, head, "Metal1", "Metal2")
    wire_v("Metal2", x + 1.0, head, Y_K[index])
    via(x + 1.0, Y_K[index], "Metal2", "Metal3")

# loads interdigitated A B B A, each as two series halves of 7.5 um
LOAD_X = [38.0, 42.0, 46.0, 50.0]
Y_LOAD = -14.0
for x in LOAD_X:
    place("rppd", {"w": "2u", "l": "7.5u", "b": "0"}, x, Y_LOAD)
top_end, bottom_end = Y_LOAD + 7.78, Y_LOAD - 0.28
for x, net in ((LOAD_X[0], "IFPC"), (LOAD_X[1], "IFNC")):
    via(x + 1.0, top_end, "Metal1", "Metal2")
    wire_v("Metal2", x + 1.0, top_end, Y_IF[net])
    via(x + 1.0, Y_IF[net], "Metal2", "Metal3")
box("Metal1", LOAD_X[2] + 0.02, top_end - 0.15, LOAD_X[3] + 1.98, top_end + 0.15)
label("Metal1", "VDD", LOAD_X[3] + 1.0, top_end)
box("Metal1", LOAD_X[1] + 0.02, bottom_end - 0.15, LOAD_X[2] + 1.98, bottom_end + 0.15)
for x in (LOAD_X[0], LOAD_X[3]):
    via(x + 1.0, bottom_end, "Metal1", "Metal2")
wire_h("Metal2", LOAD_X[0] + 0.85, LOAD_X[3] + 1.15, bottom_end)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
