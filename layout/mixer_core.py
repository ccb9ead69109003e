import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
# the kit pcells, registered as library SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds"

# device sizes of the core schematic (um)
# a resistor with fingers is drawn as equal parallel stripes, which LVS merges
SIZES = {
    "q1": {"Nx": 2},
    "q2": {"Nx": 2},
    "q3": {"Nx": 4},
    "q4": {"Nx": 4},
    "q5": {"Nx": 1},
    "q6": {"Nx": 1},
    "q7": {"Nx": 1},
    "q8": {"Nx": 1},
    "qca": {"Nx": 1},
    "qcb": {"Nx": 1},
    "qta": {"Nx": 2},
    "qtb": {"Nx": 2},
    "qref": {"Nx": 1},
    "r1": {"w": 4.0, "l": 0.8},
    "r2": {"w": 4.0, "l": 0.8},
    "r3": {"w": 4.0, "l": 0.8},
    "rc3": {"w": 4.0, "l": 5.8, "fingers": 2},
    "rc4": {"w": 4.0, "l": 5.8, "fingers": 2},
    "rs3": {"w": 2.0, "l": 4.85},
    "rs4": {"w": 2.0, "l": 4.85},
    "rbp": {"w": 1.0, "l": 7.4},
    "rbn": {"w": 1.0, "l": 7.4},
    "rlp": {"w": 2.0, "l": 2.8, "fingers": 2},
    "rln": {"w": 2.0, "l": 2.8, "fingers": 2},
    "rta": {"w": 4.0, "l": 5.6},
    "rtb": {"w": 4.0, "l": 5.6},
    "rref": {"w": 1.0, "l": 7.5},
    "rpb": {"w": 1.0, "l": 76.0},
    "rpc": {"w": 1.0, "l": 76.0},
    "ms3": {"w": 100.0, "l": 0.45, "ng": 10},
    "ms4": {"w": 100.0, "l": 0.45, "ng": 10},
    "cin": {"w": 37.0, "l": 37.0},
    "cs3": {"w": 20.0, "l": 20.0},
    "cs4": {"w": 20.0, "l": 20.0},
    "cc3": {"w": 26.0, "l": 26.0},
    "cc4": {"w": 26.0, "l": 26.0},
    "cpb": {"w": 37.0, "l": 37.0},
    "cpc": {"w": 26.0, "l": 26.0},
    "cpl": {"w": 26.0, "l": 26.0},
}

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
# cut size, cut space, enclosure by the metal below, enclosure by the metal above
CUT = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
       4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42)}
WIDEST_MIN = {6: 1.64}
LEAST_AREA = 0.15
# base and collector bars keep 0.24 um from the emitter's Metal2
BASE_WIRE = 0.23
GATPOLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mixer_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def metal(n, x1, y1, x2, y2):
    box(METAL[n], x1, y1, x2, y2)


def hwire(n, y, x1, x2, width=0.4):
    metal(n, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(n, x, y1, y2, width=0.4):
    metal(n, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def pad(n, x1, y1, x2, y2):
    least = WIDEST_MIN.get(n, 0)
    if x2 - x1 < least:
        x1, x2 = (x1 + x2 - least) / 2, (x1 + x2 + least) / 2
    if y2 - y1 < least:
        y1, y2 = (y1 + y2 - least) / 2, (y1 + y2 + least) / 2
    # a lone pad on a via stack must still meet the minimum metal area
    if (x2 - x1) * (y2 - y1) < LEAST_AREA:
        if x2 - x1 > y2 - y1:
            grow = (LEAST_AREA / (y2 - y1) - (x2 - x1)) / 2
            x1, x2 = x1 - grow, x2 + grow
        else:
            grow = (LEAST_AREA / (x2 - x1) - (y2 - y1)) / 2
            y1, y2 = y1 - grow, y2 + grow
    metal(n, x1, y1, x2, y2)


def cuts(n, x1, y1, x2, y2, enclosure=None):
    size, space, below, above = CUT[n]
    counts = [max(1, int((high - low + space) / (size + space) + 1e-6)) for low, high in ((x1, x2), (y1, y2))]
    spans = [count * size + (count - 1) * space for count in counts]
    left, bottom = snap((x1 + x2 - spans[0]) / 2), snap((y1 + y2 - spans[1]) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(VIA[n], x, y, x + size, y + size)
    right, upper = left + spans[0], bottom + spans[1]
    low_x, low_y = enclosure or (below, below)
    high_x, high_y = enclosure or (above, above)
    pad(n, left - low_x, bottom - low_y, right + low_x, upper + low_y)
    pad(n + 1, left - high_x, bottom - high_y, right + high_x, upper + high_y)


def stack(x, y, lowest, highest, width=0.19, height=0.19):
    for n in range(lowest, highest):
        cuts(n, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(n, text, x, y):
    top.shapes(layout.layer(METAL[n][0], 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def instance(kind, params, trans):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


FLIPS = {"": db.DTrans.R0, "x": db.DTrans.M90, "y": db.DTrans.M0, "xy": db.DTrans.R180}


# an npn13G2 centred on (x, y); flip "y" puts the collector below the emitter
class Hbt:

    def __init__(self, name, x, y, flip="", bars="cb"):
        count = SIZES[name]["Nx"]
        stretch = 1.85 * (count - 1)
        turn = db.DTrans(FLIPS[flip], db.DVector(0, 0))
        self.trans = db.DTrans(FLIPS[flip], db.DVector(x, y) - (turn * db.DPoint(stretch / 2, 0)).to_v())
        instance("npn13G2", {"Nx": count}, self.trans)
        collector = (1.02, 1.46) if count > 1 else (1.01, 1.25)
        middle = sum(collector) / 2
        self.x = x
        self.half = stretch / 2 + 0.925
        self.cy = self._y(middle)
        self.by = self._y(-1.14)
        self.ey = y
        for local in [{"c": middle, "b": -1.14}[bar] for bar in bars]:
            row = self.trans * db.DBox(-0.875, local - 0.095, stretch + 0.875, local + 0.095)
            cuts(1, row.left, row.bottom, row.right, row.top, enclosure=(0.05, 0.02))

    def _y(self, local):
        return (self.trans * db.DPoint(0, local)).y

    @property
    def left(self):
        return self.x - self.half

    @property
    def right(self):
        return self.x + self.half


def stripe_width(name):
    size = SIZES[name]
    return size["w"] / size.get("fingers", 1)


# one rppd stripe from its body's lower left corner, as (left, right, lower head, upper head)
def stripe(name, left, bottom):
    width, length = stripe_width(name), SIZES[name]["l"]
    instance("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"}, db.DTrans(db.DVector(left, bottom)))
    return left, left + width, bottom - 0.28, bottom + length + 0.28


# a gap of 1 um keeps the salicide blocks 0.6 um apart
def bank(names, centre, bottom, gap=1.0):
    widths = [stripe_width(name) for name in names]
    left = centre - (sum(widths) + gap * (len(names) - 1)) / 2
    stripes = []
    for name, width in zip(names, widths):
        stripes.append(stripe(name, left, bottom))
        left += width + gap
    return stripes


def head(stripe, y, highest):
    left, right = stripe[0], stripe[1]
    for n in range(1, highest):
        cuts(n, left + 0.07, y - 0.095, right - 0.07, y + 0.095)


# a mim from its lower left corner, as its Metal5 and TopMetal1 plates
def cmim(name, x, y):
    size = SIZES[name]
    instance("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"}, db.DTrans(db.DVector(x, y)))
    return (db.DBox(x - 0.6, y - 0.6, x + size["w"] + 0.6, y + size["l"] + 0.6),
            db.DBox(x + 0.4, y + 0.4, x + size["w"] - 0.4, y + size["l"] - 0.4))


# the kit's HV PMOS leaves its fingers apart and its well untapped. sources meet in a Metal1 bar
# above the device, drains in a Metal2 bar above that and gates in a poly bar below, with an
# NWell tap on the outer side. returns the heights of the three bars and the source bar's outer end
def hv_pmos(name, x, y, side):
    size = SIZES[name]
    trans = db.DTrans(FLIPS["" if side < 0 else "x"], db.DVector(x, y))
    instance("pmosHV", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": str(size["ng"])}, trans)
    fingers = size["ng"]
    finger = size["w"] / fingers
    pitch = 0.83
    width = fingers * pitch + 0.3

    def local(layer, x1, y1, x2, y2):
        shape = trans * db.DBox(x1, y1, x2, y2)
        box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def local_cuts(n, x1, y1, x2, y2):
        shape = trans * db.DBox(x1, y1, x2, y2)
        cuts(n, shape.left, shape.bottom, shape.right, shape.top)

    # gates
    for k in range(fingers):
        gate = 0.34 + k * pitch
        local(GATPOLY, gate, -0.6, gate + size["l"], -0.18)
        centre = gate + size["l"] / 2
        local(CONT, centre - 0.08, -0.83, centre + 0.08, -0.67)
    local(GATPOLY, 0.34, -0.9, width - 0.34, -0.6)
    local(METAL[1], 0.34, -0.88, width - 0.34, -0.62)
    local(THICK_OXIDE, -0.62, -1.2, width + 0.62, -0.62)

    # sources
    for k in range(0, fingers + 1, 2):
        strip = 0.07 + k * pitch
        local(METAL[1], strip, finger, strip + 0.16, finger + 0.6)
    local(METAL[1], -2.9, finger + 0.6, width + 0.8, finger + 1.0)

    # drains
    for k in range(1, fingers + 1, 2):
        centre = 0.15 + k * pitch
        local(METAL[1], centre - 0.145, 0.3, centre + 0.145, finger - 0.3)
        local_cuts(1, centre - 0.095, 0.4, centre + 0.095, finger - 0.4)
        local(METAL[2], centre - 0.145, 0.35, centre + 0.145, finger + 1.7)
    local(METAL[2], 0.15 + pitch - 0.145, finger + 1.2, 0.15 + (fingers - 1) * pitch + 0.145, finger + 1.7)
    local_cuts(2, 0.15 + pitch, finger + 1.25, 0.15 + (fingers - 1) * pitch, finger + 1.65)

    # well tap
    tap = trans * db.DPoint(-3.0, 0) if side < 0 else trans * db.DPoint(-2.0, 0)
    instance("ntap1", {"w": "1u", "l": f"{finger:g}u"}, db.DTrans(db.DVector(tap.x, y)))
    local(METAL[1], -2.92, finger - 0.2, -2.08, finger + 1.0)
    local(NWELL, -3.3, -1.2, width + 0.62, finger + 0.62)

    absolute = [(trans * db.DPoint(0, local_y)).y for local_y in (finger + 0.8, finger + 1.45, -0.75)]
    outer = (trans * db.DPoint(-2.9, 0)).x
    return absolute + [outer]


# vertical plan (um): the supply rail runs through the middle, the RF stage hangs below it and
# the quad with its tails stands above it, mirrored about x = 0
RAIL = 1.5
EDGE = 47.0

# supply rail
hwire(3, 0, -EDGE, EDGE, 2 * RAIL)

# loads, interdigitated p n n p
loads = bank(["rlp", "rln", "rln", "rlp"], 0, RAIL + 1.5)
out_n_y = loads[0][3]
out_p_y = out_n_y + 1.3
for left, right, lower, upper in loads:
    head((left, right), lower, 3)
    metal(3, left + 0.02, 0, right - 0.02, lower)
for load in loads[1:3]:
    head(load, out_n_y, 2)
hwire(2, out_n_y, loads[1][0], loads[2][1], 0.3)
for left, right, lower, upper in (loads[0], loads[3]):
    metal(1, left + 0.02, upper, right - 0.02, out_p_y + 0.15)
    head((left, right), out_p_y, 3)

# quad, common centroid: q5 and q8 to outp on one diagonal, q6 and q7 to outn on the other
QUAD_X = 4.85
ROW = 8.2
quad_low = out_p_y + 4.5
q6 = Hbt("q6", -QUAD_X, quad_low, "y")
q8 = Hbt("q8", QUAD_X, quad_low, "xy")
q5 = Hbt("q5", -QUAD_X, quad_low + ROW, "y")
q7 = Hbt("q7", QUAD_X, quad_low + ROW, "xy")

hwire(3, out_p_y, (loads[0][0] + loads[0][1]) / 2, QUAD_X)
metal(2, -QUAD_X - 0.2, out_n_y, -QUAD_X + 0.2, q6.cy)
hwire(2, out_n_y, -QUAD_X, loads[1][0], 0.3)
metal(2, QUAD_X - 0.2, out_p_y, QUAD_X + 0.2, q8.cy)
stack(QUAD_X, out_p_y, 2, 3)
hwire(2, q5.cy, q5.right - 0.1, -0.7, BASE_WIRE)
stack(-0.7, q5.cy, 2, 3)
vwire(3, -0.7, q5.cy, out_p_y)
hwire(2, q7.cy, q7.left + 0.1, 0.7, BASE_WIRE)
stack(0.7, q7.cy, 2, 4)
vwire(4, 0.7, q7.cy, out_n_y)
stack(0.7, out_n_y, 2, 4)

# tail cascodes, tails and the reference diode
TAIL_X = 8.5
EMITTER_X = 10.0
qca = Hbt("qca", -TAIL_X, quad_low + 2 * ROW, "y")
qcb = Hbt("qcb", TAIL_X, quad_low + 2 * ROW, "xy")
qta = Hbt("qta", -TAIL_X, quad_low + 3 * ROW, "y")
qtb = Hbt("qtb", TAIL_X, quad_low + 3 * ROW, "xy")
qref = Hbt("qref", 0, quad_low + 3 * ROW, "y")
tail_bottom = qta.ey + 3.78 + 1.0
rta = stripe("rta", -TAIL_X - SIZES["rta"]["w"] / 2, tail_bottom)
rtb = stripe("rtb", TAIL_X - SIZES["rtb"]["w"] / 2, tail_bottom)
rref = stripe("rref", -SIZES["rref"]["w"] / 2, tail_bottom)

for side, column, cascode, tail, degeneration in ((-1, (q6, q5), qca, qta, rta), (1, (q8, q7), qcb, qtb, rtb)):
    x = side * EMITTER_X
    for device in column:
        inner = device.left + 0.1 if side < 0 else device.right - 0.1
        hwire(2, device.ey, x, inner, 1.2)
        stack(x, device.ey, 2, 3, height=0.67)
    hwire(2, cascode.cy, x, cascode.left + 0.1 if side < 0 else cascode.right - 0.1, BASE_WIRE)
    stack(x, cascode.cy, 2, 3)
    vwire(3, x, column[0].ey, cascode.cy, 0.6)
    stack(cascode.x, cascode.ey, 2, 3)
    vwire(3, cascode.x, cascode.ey, tail.cy)
    stack(tail.x, tail.cy, 2, 3)
    stack(tail.x, tail.ey, 2, 3)
    vwire(3, tail.x, tail.ey, degeneration[2])
    head(degeneration, degeneration[2], 3)

hwire(2, qca.by, qca.left - 0.05, 12.0, BASE_WIRE)
stack(12.0, qca.by, 2, 4)
hwire(2, qta.by, qta.left - 0.05, qtb.right + 0.05, BASE_WIRE)
stack(-0.5, qref.cy, 2, 3)
vwire(3, -0.5, qref.cy, qref.by)
stack(-0.5, qref.by, 2, 3)
stack(0.5, qref.ey, 2, 3)
vwire(3, 0.5, qref.ey, rref[2])
head(rref, rref[2], 3)

# upper ground rail
ground_top = max(rta[3], rref[3]) + 1.2 + RAIL
for resistor in (rta, rtb, rref):
    metal(1, resistor[0] + 0.02, resistor[3], resistor[1] - 0.02, ground_top)
    head(resistor, ground_top, 3)
hwire(3, ground_top, -52.0, EDGE, 2 * RAIL)
instance("ptap1", {"w": "12u", "l": "1u"}, db.DTrans(db.DVector(-6.0, ground_top - 0.5)))
cuts(1, -5.8, ground_top - 0.095, 5.8, ground_top + 0.095)
cuts(2, -5.8, ground_top - 0.095, 5.8, ground_top + 0.095)

# lo bias resistors
VLO_Y = RAIL + 1.5 + SIZES["rlp"]["l"] / 2
rbp = stripe("rbp", -14.3, q5.by - 0.28 - SIZES["rbp"]["l"])
rbn = stripe("rbn", 13.3, q6.by + 0.28)
head(rbp, rbp[3], 2)
hwire(2, q5.by, -13.8, q7.right + 0.05, BASE_WIRE)
head(rbn, rbn[2], 2)
hwire(2, q6.by, q6.left - 0.05, 13.8, BASE_WIRE)
head(rbp, rbp[2], 4)
vwire(4, -13.8, rbp[2], VLO_Y)
head(rbn, rbn[3], 4)
vwire(4, 13.8, rbn[3], VLO_Y)
hwire(4, VLO_Y, -44.0, 13.8)

# coupling capacitors, lo and cascode bias decoupling
CAP_X = 15.5
C_LINK_Y = -10.6
cc3_plate, cc3_top = cmim("cc3", -CAP_X - SIZES["cc3"]["w"], RAIL + 1.5)
cc4_plate, cc4_top = cmim("cc4", CAP_X, RAIL + 1.5)
middle = (q6.ey + q5.ey) / 2
for side, plate, top_plate in ((-1, cc3_plate, cc3_top), (1, cc4_plate, cc4_top)):
    stack(side * EMITTER_X, middle, 3, 5, height=0.67)
    hwire(5, middle, side * EMITTER_X, plate.right - 0.3 if side < 0 else plate.left + 0.3, 1.0)
    stack(side * 16.72, C_LINK_Y, 3, 6)
    vwire(6, side * 16.72, C_LINK_Y, top_plate.bottom + 1.0, 1.64)

cpl_plate, cpl_top = cmim("cpl", -CAP_X - SIZES["cpl"]["w"], 31.5)
cpc_plate, cpc_top = cmim("cpc", CAP_X, 31.5)
vwire(4, -44.0, VLO_Y, 44.5)
stack(-44.0, 44.5, 4, 6)
hwire(6, 44.5, -44.0, cpl_top.left + 1.0, 2.0)
stack(44.0, 44.5, 4, 6)
hwire(6, 44.5, 44.0, cpc_top.right - 1.0, 2.0)
for side, plate in ((-1, cpl_plate), (1, cpc_plate)):
    hwire(5, 52.0, side * 46.5, plate.left + 0.5 if side < 0 else plate.right - 0.5, 1.0)

# rf stage, mirrored about the rf input
RF_X = 9.125
UPPER_ROW = -16.0
LOWER_ROW = -26.0
VCC3_Y = -2.7
RF_GROUND = -35.0
q3 = Hbt("q3", -RF_X, UPPER_ROW)
q4 = Hbt("q4", RF_X, UPPER_ROW, "x")
# in stays in Metal1, since Metal2 bars beside the emitter strips coupled 5 fF onto e1 and e2
q1 = Hbt("q1", -RF_X, LOWER_ROW, bars="")
q2 = Hbt("q2", RF_X, LOWER_ROW, "x", bars="c")

# collector resistors, interdigitated 3 4 4 3
collector = bank(["rc3", "rc4", "rc4", "rc3"], 0, -4.0 - SIZES["rc3"]["l"])
for left, right, lower, upper in (collector[0], collector[3]):
    metal(1, left + 0.02, upper, right - 0.02, VCC3_Y + 0.15)
    head((left, right), VCC3_Y, 3)
    metal(1, left + 0.02, C_LINK_Y - 0.15, right - 0.02, lower)
    head((left, right), C_LINK_Y, 3)
for resistor in collector[1:3]:
    head(resistor, resistor[3], 2)
    head(resistor, resistor[2], 2)
rc_upper, rc_lower = collector[1][3], collector[1][2]
hwire(3, VCC3_Y, -30.3, collector[3][1] - 0.1)
hwire(2, rc_upper, collector[1][0], 7.0, 0.3)
stack(7.0, rc_upper, 2, 3)
vwire(3, 7.0, rc_upper, VCC3_Y)
hwire(3, VCC3_Y, 7.0, 30.3)
hwire(3, C_LINK_Y, -16.72, collector[3][1] - 0.1)
stack(-9.0, C_LINK_Y, 2, 3)
vwire(2, -9.0, C_LINK_Y, q3.cy)
hwire(2, rc_lower, collector[1][0], 9.0, 0.3)
vwire(2, 9.0, rc_lower, q4.cy)
stack(9.0, C_LINK_Y, 2, 3)
hwire(3, C_LINK_Y, 9.0, 16.72)

# common base, mirror and cascode
IN_Y = q1.by
hwire(2, q3.ey, q3.right - 0.1, 0, 1.2)
hwire(2, q3.by, -49.0, q4.right + 0.05, BASE_WIRE)
r3 = stripe("r3", -SIZES["r3"]["w"] / 2, IN_Y + 0.28)
stack(0, q3.ey, 2, 3)
vwire(3, 0, q3.ey, r3[3])
head(r3, r3[3], 3)
inner = q1.right + 0.05
metal(1, inner - 0.2, IN_Y - 0.2, -inner + 0.2, IN_Y + 0.2)
metal(1, q1.right - 0.1, q1.cy - 0.22, inner + 0.2, q1.cy + 0.22)
metal(1, inner - 0.2, IN_Y, inner + 0.2, q1.cy)
link = RF_X + min(q4.half, q2.half) - 0.4
stack(link, q4.ey, 2, 3)
vwire(3, link, q4.ey, q2.cy)
stack(link, q2.cy, 2, 3)

# emitter resistors
for side, device, name in ((-1, q1, "r1"), (1, q2, "r2")):
    upper = device.ey - 4.6
    resistor = stripe(name, side * RF_X - SIZES[name]["w"] / 2, upper - 0.28 - SIZES[name]["l"])
    x = side * (RF_X + device.half - 0.4)
    stack(x, device.ey, 2, 3)
    vwire(3, x, device.ey, upper)
    hwire(3, upper, x, side * RF_X)
    head(resistor, upper, 3)
    head(resistor, resistor[2], 3)
    metal(3, resistor[0] + 0.02, RF_GROUND, resistor[1] - 0.02, resistor[2])

# lower ground rail
hwire(3, RF_GROUND, -56.0, 49.5, 2 * RAIL)
instance("ptap1", {"w": "30u", "l": "1u"}, db.DTrans(db.DVector(-15.0, RF_GROUND - 0.5)))
cuts(1, -14.8, RF_GROUND - 0.095, 14.8, RF_GROUND + 0.095)
cuts(2, -14.8, RF_GROUND - 0.095, 14.8, RF_GROUND + 0.095)
vwire(3, -52.0, RF_GROUND, ground_top, 2.0)

# rc switches, their lp resistors and rf bypass capacitors
for side, switch, series, bypass in ((-1, "ms3", "rs3", "cs3"), (1, "ms4", "rs4", "cs4")):
    source_y, drain_y, gate_y, outer = hv_pmos(switch, side * 31.0, -14.2, side)
    metal(1, outer, source_y, outer - side * 0.6, -0.3)
    stack(outer - side * 0.3, -0.6, 1, 3)
    stack(side * 26.7, gate_y, 1, 4, width=1.0)

    resistor = stripe(series, side * 18.5 - SIZES[series]["w"] / 2, -4.4 - SIZES[series]["l"])
    outer = side * 19.09
    metal(1, outer - 0.39, resistor[3], outer + 0.39, -0.45)
    stack(outer, -0.6, 1, 3)
    inner = side * 18.0
    cuts(1, inner - 0.4, resistor[2] - 0.095, inner + 0.4, resistor[2] + 0.095)
    vwire(2, inner, resistor[2], VCC3_Y, 0.6)
    stack(inner, VCC3_Y, 2, 3)

    plate, top_plate = cmim(bypass, -42.0 if side < 0 else 22.0, -36.0)
    hwire(5, -25.0, side * 46.5, plate.left + 0.5 if side < 0 else plate.right - 0.5, 1.0)
    stack(side * 26.0, VCC3_Y, 3, 6)
    vwire(6, side * 26.0, VCC3_Y, top_plate.top - 1.0, 1.64)

    vwire(5, side * 46.5, -25.0, 52.0, 1.0)
    stack(side * 46.5, 0, 3, 5, width=0.67, height=0.67)
hl_y = gate_y
hwire(4, hl_y, -26.7, 26.7)

# rf dc block and vb_cb decoupling
cin_plate, cin_top = cmim("cin", -SIZES["cin"]["w"] / 2, -76.0)
stack(0, IN_Y, 1, 5, width=0.67)
vwire(5, 0, IN_Y, cin_plate.top - 0.5, 1.0)
metal(6, -1.0, cin_top.bottom, 1.0, cin_top.bottom + 2.0)
# cpb sits 10 um from the dc block, because at 4 um its plate edge coupled 1.6 fF onto rf
cpb_plate, cpb_top = cmim("cpb", -64.5, -76.0)
vwire(2, -49.0, q3.by, -30.0)
stack(-49.0, -30.0, 2, 6)
vwire(6, -49.0, -30.0, cpb_top.top - 1.0, 1.64)
vwire(5, -55.0, cpb_plate.top - 0.5, RF_GROUND, 1.0)
stack(-55.0, RF_GROUND, 3, 5, width=0.67, height=0.67)

# bias pull-downs
rpb = stripe("rpb", -49.5, -22.0)
head(rpb, rpb[2], 2)
head(rpb, rpb[3], 3)
metal(3, rpb[0] + 0.02, ground_top, rpb[1] - 0.02, rpb[3])
rpc = stripe("rpc", 48.5, -22.0)
head(rpc, rpc[3], 4)
hwire(4, rpc[3], 44.0, 49.0)
hwire(4, qca.by, 12.0, 44.0)
vwire(4, 44.0, qca.by, rpc[3])
head(rpc, rpc[2], 3)
metal(3, rpc[0] + 0.02, RF_GROUND, rpc[1] - 0.02, rpc[2])

# ports
label(6, "rf", 0, cin_top.bottom + 1.0)
label(2, "lop", -13.8, q5.by)
label(2, "lon", 13.8, q6.by)
label(3, "outp", QUAD_X, out_p_y)
label(2, "outn", 0, out_n_y)
label(2, "vb_cb", -49.0, -25.0)
label(4, "vlo", -44.0, 20.0)
label(2, "vtail", 0, qta.by)
label(4, "vcas", 44.0, 40.0)
label(4, "hl_n", 0, hl_y)
label(3, "vcc", 0, 0)
label(3, "gnd", 0, RF_GROUND)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
