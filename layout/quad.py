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
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0),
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


def top_via(x, y, lower):
    # A stack from lower up to TopMetal2, where a cmim's top plate comes down to its net.
    # The TopMetal1 pad keeps 0.6 um from every MIM (MIM.e).
    via(x, y, lower, "Metal5")
    box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box("TopMetal2", x - 1.5, y - 1.5, x + 1.5, y + 1.5)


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
PITCH = 6.5          # one column a slot
ORDER = [0, 1, 2, 4, 3, 3, 4, 2, 1, 0]   # 0 is a dummy
DRAIN = {1: "IFPC", 4: "IFPC", 2: "IFNC", 3: "IFNC"}
PHASE = {1: "LOA", 2: "LOA", 3: "LOB", 4: "LOB"}
LEFT, RIGHT = -14.5, len(ORDER) * PITCH + 0.5
SPINE = 3.6          # column offset of the gate spine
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
CC_SIZE = 15.5       # RF coupling capacitor side, as in cells/quad.sp
CC_PITCH = CC_SIZE + 3.0
CC_LEFT = -5.0       # first coupling capacitor, its riser still over the gate tracks
CK_SIZE = 11.9       # kick capacitor side
Y_CK = Y_CC + CC_SIZE + 3.4
KICK_R_LENGTH = 3.5  # kick resistor, as in cells/quad.sp

# rest level of the kicked nodes, left of the array
Y_KICK_R = 8.0
Y_RETURN = Y_KICK_R - 0.28   # KRETURN track along the kick resistors' far ends
X_RETURN = LEFT + 3.1        # KRETURN riser, between the first two kick resistors
X_REST = LEFT + 6.3          # REST riser
X_STACK = LEFT + 1.6         # top plates of the two rest capacitors come down here
Y_SINK = 0.5                 # REST sink, 4 um at 0.26 um
FILTER_LENGTH = 18.0
Y_FILTER = 25.5              # KRETURN end of the filter resistor
Y_FILTER_TOP = Y_FILTER + FILTER_LENGTH + 0.56
RETURN_CAP = 42.0            # KRETURN to VB
REST_CAP = 30.0              # REST to VB
X_REST_CAPS = LEFT - 1.6     # right edge of both rest capacitors
Y_RETURN_CAP = -14.0

# substrate ties and the n-well tie, full width
place("ptap1", {"w": "%gu" % (RIGHT - LEFT), "l": "1u"}, LEFT, Y_TAP_T)
place("ptap1", {"w": "%gu" % (RIGHT - LEFT), "l": "1u"}, LEFT, Y_TAP_N)
place("ntap1", {"w": "%gu" % (RIGHT + 0.5 - LEFT - 0.3), "l": "1u"}, LEFT + 0.3, Y_TAP_P)
box("NWell", LEFT, Y_P - 1.0, RIGHT + 0.5, Y_TAP_P + 1.5)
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

    # pull-up half in the n-well on VB, 16 um in 4 fingers
    cell = place("pmos", {"w": "16u", "l": "0.13u", "ng": "4"}, x, Y_P)
    columns = strips(cell, x)
    middle, _ = gate_bar(x, Y_P, 4, 0.13 + FINGER_SPACE, 0.13, False, index == 0)
    for number, cx in enumerate(columns):
        if number % 2 == 0 or index == 0:
            wire_v("Metal1", cx, Y_P + 3.5, Y_TAP_P + 0.5, 0.16)
    if index == 0:
        wire_v("Metal1", columns[0], middle - 0.15, Y_P + 0.5, 0.16)
        continue
    via(x + 1.85, middle, "Metal1", "Metal2")
    wire_v("Metal2", x + 1.85, Y_K[index], middle)
    via(x + 1.85, Y_K[index], "Metal2", "Metal3")
    for cx in columns[1::2]:
        via(cx, Y_P + 0.6, "Metal1", "Metal2")
    wire_h("Metal2", columns[1] - 0.15, spine + 0.15, Y_P + 0.6)

    # gate spine from the transconductor gate up to the pull-up drains
    wire_v("Metal2", spine, Y_T + 4.75, Y_P + 0.75)
    via(spine, Y_GATE[index], "Metal2", "Metal3")

# RF coupling capacitors in the order 1 3 2 4, each on its own Metal4 riser
CC_ORDER = [1, 3, 2, 4]
for position, index in enumerate(CC_ORDER):
    x = CC_LEFT + position * CC_PITCH
    place("cmim", {"w": "%gu" % CC_SIZE, "l": "%gu" % CC_SIZE}, x, Y_CC)
    riser = x + CC_SIZE / 2
    via(riser, Y_GATE[index], "Metal3", "Metal4")
    wire_v("Metal4", riser, Y_GATE[index], Y_CC - 0.3)
    via(riser, Y_CC - 0.3, "Metal4", "Metal5")

# kick capacitors in the order 1 2 3 4, their risers between the coupling capacitors
for position, index in enumerate([1, 2, 3, 4]):
    x = CC_LEFT + 2.0 + position * CC_PITCH
    place("cmim", {"w": "%gu" % CK_SIZE, "l": "%gu" % CK_SIZE}, x, Y_CK)
    riser = CC_LEFT - 1.5 + position * CC_PITCH if position else CC_LEFT - 2.0
    via(riser, Y_K[index], "Metal3", "Metal4")
    wire_v("Metal4", riser, Y_K[index], Y_CK)
    wire_h("Metal4", riser - 0.15, x + 1.0, Y_CK - 0.15)
    via(x + 0.85, Y_CK - 0.15, "Metal4", "Metal5")

# RF and kick inputs on TopMetal2 straps over the top plates
CC_X = [CC_LEFT + position * CC_PITCH for position in range(4)]
CK_X = [x + 2.0 for x in CC_X]
STRAPS = [("RFP", CC_X[0], CC_X[1], Y_CC, CC_SIZE),
          ("RFN", CC_X[2], CC_X[3], Y_CC, CC_SIZE),
          ("KA", CK_X[0], CK_X[1], Y_CK, CK_SIZE),
          ("KB", CK_X[2], CK_X[3], Y_CK, CK_SIZE)]
for net, first, second, y, size in STRAPS:
    centre = y + size / 2
    box("TopMetal2", first + 2.0, centre - 1.5, second + size - 2.0, centre + 1.5)
    label("TopMetal2", net, first + 3.0, centre)
    for x in (first, second):
        for step in (-1.0, 1.0):
            cx = x + size / 2 + step
            box("TopVia2", cx - 0.45, centre - 0.45, cx + 0.45, centre + 0.45)

# kick resistors from each K to the KRETURN track, left of the array
for index in (1, 2, 3, 4):
    x = LEFT + 0.5 + (index - 1) * 3.2
    place("rppd", {"w": "2u", "l": "%gu" % KICK_R_LENGTH, "b": "0"}, x, Y_KICK_R)
    head = Y_KICK_R + KICK_R_LENGTH + 0.28
    via(x + 1.0, head, "Metal1", "Metal2")
    wire_v("Metal2", x + 1.0, head, Y_K[index])
    via(x + 1.0, Y_K[index], "Metal2", "Metal3")
wire_h("Metal1", LEFT + 0.52, LEFT + 0.5 + 3 * 3.2 + 1.98, Y_RETURN)
via(X_RETURN, Y_RETURN, "Metal1", "Metal2")
wire_v("Metal2", X_RETURN, Y_RETURN, Y_FILTER)
label("Metal2", "KRETURN", X_RETURN, Y_RETURN + 2.0)

# REST sink, drain on the REST riser and gate on VB
x = X_REST - 0.79
place("nmos", {"w": "4u", "l": "0.26u", "ng": "1"}, x, Y_SINK)
wire_v("Metal1", x + 0.15, Y_TAP_T + 0.5, Y_SINK + 0.5, 0.16)
y_head = Y_SINK + 4.36
box("GatPoly", x - 0.6, y_head - 0.18, x + 0.6, y_head + 0.18)
box("Cont", x - 0.38, y_head - 0.08, x - 0.22, y_head + 0.08)
via(x - 0.3, y_head, "Metal1", "Metal2")
box("Metal1", x - 0.75, y_head - 0.15, x - 0.15, y_head + 0.15)
wire_h("Metal2", LEFT + 0.8, x - 0.3, y_head)
via(X_REST, Y_SINK + 2.0, "Metal1", "Metal2")

# REST replica, a pull-up half on VB whose gate and drains are REST
x = X_REST - 1.85
cell = place("pmos", {"w": "16u", "l": "0.13u", "ng": "4"}, x, Y_P)
columns = strips(cell, x)
middle, _ = gate_bar(x, Y_P, 4, 0.13 + FINGER_SPACE, 0.13, False)
for cx in columns[0::2]:
    wire_v("Metal1", cx, Y_P + 3.5, Y_TAP_P + 0.5, 0.16)
via(X_REST, middle, "Metal1", "Metal2")
for cx in columns[1::2]:
    via(cx, Y_P + 0.6, "Metal1", "Metal2")
wire_h("Metal2", columns[1] - 0.15, X_REST + 0.15, Y_P + 0.6)
wire_v("Metal2", X_REST, Y_SINK + 2.0, Y_FILTER_TOP)
label("Metal2", "REST", X_REST, Y_FILTER_TOP - 2.0)

# filter resistor from KRETURN up to REST
place("rppd", {"w": "0.5u", "l": "%gu" % FILTER_LENGTH, "b": "0"}, X_RETURN - 0.25,
      Y_FILTER + 0.28)
for y in (Y_FILTER, Y_FILTER_TOP):
    via(X_RETURN, y, "Metal1", "Metal2")
    top_via(X_STACK, y, "Metal2")
    wire_h("Metal2", X_STACK - 0.15, X_REST if y == Y_FILTER_TOP else X_RETURN, y)

# rest capacitors in one column, bottom plates on VB and merged
x = X_REST_CAPS - RETURN_CAP
place("cmim", {"w": "%gu" % RETURN_CAP, "l": "%gu" % RETURN_CAP}, x, Y_RETURN_CAP)
y_rest_cap = Y_RETURN_CAP + RETURN_CAP + 1.2
place("cmim", {"w": "%gu" % REST_CAP, "l": "%gu" % REST_CAP}, X_REST_CAPS - REST_CAP,
      y_rest_cap)
for y in (Y_FILTER, Y_FILTER_TOP):
    box("TopVia2", X_REST_CAPS - 2.45, y - 0.45, X_REST_CAPS - 1.55, y + 0.45)
    box("TopMetal2", X_REST_CAPS - 3.0, y - 1.5, X_STACK + 1.5, y + 1.5)

# VB onto the bottom plates from the n-well tie, and down to the sink's gate
box("Metal5", X_REST_CAPS + 0.5, Y_SINK + 4.0, LEFT + 1.2, Y_TAP_P + 1.0)
via(LEFT + 0.8, Y_TAP_P + 0.5, "Metal1", "Metal5")
via(LEFT + 0.8, Y_SINK + 4.36, "Metal2", "Metal5")

# loads interdigitated A B B A, each as two series halves of 7.5 um
LOAD_X = [27.7, 31.7, 35.7, 39.7]   # risers between the drain risers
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
