import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
# the kit pcells, registered as library SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/if_buffer.gds"
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "if_buffer.sp")

# series stripes a long resistor is folded into, which LVS merges
SEGMENTS = {"rcomp": 10}

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
# cut size, cut space, enclosure by the metal below, enclosure by the metal above
CUT = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
       4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42)}
WIDEST_MIN = {6: 1.64}
LEAST_AREA = 0.15
# base and collector bars keep 0.24 um from the emitter's Metal2
BASE_WIRE = 0.23
METAL1_PIN, ACTIV, GATPOLY, CONT, NWELL, THICK_OXIDE = (8, 2), (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
POLY_RESISTOR, TOP_PLATE = (128, 0), (126, 0)

# spacings (um)
RAIL = 6.0
STRIPE_GAP = 1.0
ROW_GAP = 1.1
DEVICE_GAP = 1.5
# the stack carries 10 mA in hl, 10.7 mA at fast_hot. the kit's technology LEF rates Metal1 at 1 mA/um,
# Metal2 to Metal5 at 2 mA/um and Via1 to Via4 at 0.4 mA a cut (DCCURRENTDENSITY), so the stack runs
# on Metal3 sheets of 9.5 um, a drive band and rails of 6 um or more, and cut rows of 31 or more. the
# sheets stay under 10 um to keep the narrow spacing (M3.f)
SHEET = 9.5

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# instance name without its x, device, and w and l in um with nx and ng, from the subcircuit
def read_sizes(path, cell):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    sizes, inside = {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            size = {"device": [word for word in words if "=" not in word][-1]}
            for key in ("w", "l"):
                if key in params:
                    size[key] = round(number(params[key]) * 1e6, 4)
            for key in ("nx", "ng"):
                if key in params:
                    size[key] = int(number(params[key]))
            sizes[keyword[1:]] = size
    if not sizes:
        sys.exit(f"{path}: no subcircuit {cell}")
    return sizes


SIZES = read_sizes(SCHEMATIC, "if_buffer")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("if_buffer")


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


# pcell variants and their own shapes, in the cell's coordinates
VARIANTS = {}


def variant(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = layout.create_cell(kind, "SG13_dev", params)
    return VARIANTS[key]


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.bottom, b.left))


def instance(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def microns(value):
    return f"{value:g}u"


FLIPS = {"": db.DTrans.R0, "x": db.DTrans.M90, "y": db.DTrans.M0, "xy": db.DTrans.R180}


def npn(name):
    cell = variant("npn13G2", {"Nx": SIZES[name]["nx"]})
    emitter = shapes(cell, METAL[2])[0]
    base, collector = shapes(cell, METAL1_PIN)
    return cell, emitter, base, collector


# an npn13G2 centred on its emitter at (x, y); flip "y" puts the collector below the emitter
class Hbt:

    def __init__(self, name, x, y, flip="", bars="cb"):
        cell, emitter, base, collector = npn(name)
        turn = db.DTrans(FLIPS[flip])
        self.trans = db.DTrans(FLIPS[flip], db.DVector(x, y) - (turn * db.DPoint(emitter.center().x, 0)).to_v())
        instance(cell, self.trans)
        self.box = self.trans * cell.dbbox()
        self.base = self.trans * base
        self.collector = self.trans * collector
        self.x = x
        self.ey = y
        self.by = self.base.center().y
        self.cy = self.collector.center().y
        self.half = emitter.width() / 2
        for bar in bars:
            row = {"c": self.collector, "b": self.base}[bar]
            middle = row.center().y
            cuts(1, row.left + 0.1, middle - 0.095, row.right - 0.1, middle + 0.095, enclosure=(0.05, 0.02))

    @property
    def left(self):
        return self.x - self.half

    @property
    def right(self):
        return self.x + self.half


def stripe_width(name):
    return SIZES[name]["w"]


def rppd(name):
    length = SIZES[name]["l"] / SEGMENTS.get(name, 1)
    return variant("rppd", {"w": microns(stripe_width(name)), "l": microns(length), "b": "0"})


# heads of an rppd stripe, as heights above its body's lower edge
def head_offsets(name):
    lower, upper = shapes(rppd(name), METAL[1])
    return lower.center().y, upper.center().y


def body_length(name):
    return shapes(rppd(name), POLY_RESISTOR)[0].height()


# one rppd stripe from its body's lower left corner, as (left, right, lower head, upper head)
def stripe(name, left, bottom):
    left, bottom = snap(left), snap(bottom)
    instance(rppd(name), db.DTrans(db.DVector(left, bottom)))
    lower, upper = head_offsets(name)
    return left, left + stripe_width(name), bottom + lower, bottom + upper


# one rppd stripe placed by the height of one of its heads
def stripe_at_head(name, left, y, which):
    return stripe(name, left, y - head_offsets(name)[which])


def middle(stripe):
    return (stripe[0] + stripe[1]) / 2


def head(stripe, y, highest):
    left, right = stripe[0], stripe[1]
    for n in range(1, highest):
        cuts(n, left + 0.07, y - 0.095, right - 0.07, y + 0.095)


# a mim from its lower left corner, as its Metal5 and TopMetal1 plates
def cmim(name, x, y, split=1):
    size = SIZES[name]
    cell = variant("cmim", {"w": microns(size["w"] / split), "l": microns(size["l"] / split)})
    trans = db.DTrans(db.DVector(snap(x), snap(y)))
    instance(cell, trans)
    return trans * shapes(cell, METAL[5])[0], trans * shapes(cell, TOP_PLATE)[0]


def mim_size(name):
    return SIZES[name]["w"], SIZES[name]["l"]


def pmos(name):
    size = SIZES[name]
    return variant("pmosHV", {"w": microns(size["w"]), "l": microns(size["l"]), "ng": str(size["ng"])})




def via_rows(n, x1, y1, x2, y2):
    cuts(n, x1, y1, x2, y2, enclosure=(0.05, 0.05))


# collector and emitter of an nx 8 hbt taken up to Metal3 along their whole length
def power_taps(device):
    middle_y = device.cy
    cuts(2, device.collector.left + 0.1, middle_y - 0.095, device.collector.right - 0.1, middle_y + 0.095, enclosure=(0.05, 0.02))
    via_rows(2, device.left + 0.05, device.ey - 0.735, device.right - 0.05, device.ey + 0.72)


# sheets for the stack current, up from a collector and down from an emitter
def collector_sheet(device, y):
    metal(3, device.x - SHEET / 2, device.cy - 0.115, device.x + SHEET / 2, y)


def emitter_sheet(device, y):
    metal(3, device.x - SHEET / 2, y, device.x + SHEET / 2, device.ey)


# follower column at x = 0, the pmos switch to its right under the supply rail, and the cascoded
# ce column below and to the right. the mim arrays stand on both sides

# follower collector resistors
rcollector = stripe("rcollector", -stripe_width("rcollector") / 2, 0.64)
rlow = stripe("rlow", -stripe_width("rlow") / 2, rcollector[3] + 3.56)
head(rlow, rlow[3], 3)
head(rlow, rlow[2], 3)
head(rcollector, rcollector[3], 3)
head(rcollector, rcollector[2], 3)
link_low, link_high = rcollector[3] - 0.145, rlow[2] + 0.145
metal(3, rcollector[0] + 0.02, link_low, rcollector[1] - 0.02, link_high)
vcc_low = rlow[3] - 0.2
vcc_high = vcc_low + RAIL

# lp switch, sources on the supply plate, drains down to a bar joined to collector_lp on Metal4
switch = pmos("mlow")
SWITCH_X = rlow[1] + 2.0 + 3.3
instance(switch, db.DTrans(db.DVector(SWITCH_X, 0)))
gates = [SWITCH_X + gate.left for gate in shapes(switch, GATPOLY)], [SWITCH_X + gate.right for gate in shapes(switch, GATPOLY)]
strips = sorted((strip.center().x + SWITCH_X for strip in shapes(switch, METAL[1])))
finger = shapes(switch, ACTIV)[0].height()
switch_right = SWITCH_X + shapes(switch, ACTIV)[0].right
for left, right in zip(*gates):
    box(GATPOLY, left, -0.6, right, -0.18)
    box(CONT, (left + right) / 2 - 0.08, -0.83, (left + right) / 2 + 0.08, -0.67)
box(GATPOLY, gates[0][0], -0.9, gates[1][-1], -0.6)
hl_x = switch_right + 4.5
metal(1, gates[0][0], -0.88, hl_x + 0.2, -0.62)
box(THICK_OXIDE, SWITCH_X - 0.62, -1.2, switch_right + 0.62, -0.62)
box(NWELL, SWITCH_X - 3.3, -1.2, switch_right + 3.3, finger + 0.62)
drain_top, drain_bottom = -1.6, -6.6
for index, x in enumerate(strips):
    metal(1, x - 0.22, 0, x + 0.22, finger)
    cuts(1, x - 0.095, 0.4, x + 0.095, finger - 0.4)
    if index % 2:
        metal(2, x - 0.22, drain_top, x + 0.22, finger - 0.2)
    else:
        metal(2, x - 0.22, 0.2, x + 0.22, finger - 0.2)
        cuts(2, x - 0.095, 0.4, x + 0.095, finger - 0.4)
metal(2, strips[1] - 0.22, drain_bottom, strips[-2] + 0.22, drain_top)
via_rows(2, strips[1], drain_bottom + 0.1, strips[-2], drain_top - 0.1)
via_rows(3, strips[1], drain_bottom + 0.1, strips[-2], drain_top - 0.1)
metal(3, SWITCH_X - 3.2, 0.3, switch_right + 3.2, vcc_high)
metal(4, 1.0, drain_bottom, strips[-2] + 0.22, link_high)
via_rows(3, 1.5, link_low + 0.1, rcollector[1] - 0.5, link_high - 0.1)
stack(hl_x, -0.75, 1, 4)

# well taps on the supply at both ends, since the latch-up rule allows 20 um to a tie (LU.a)
for tap_x in (SWITCH_X - 3.0, switch_right + 2.0):
    instance(variant("ntap1", {"w": "1u", "l": microns(finger)}), db.DTrans(db.DVector(tap_x, 0)))
    cuts(1, tap_x + 0.405, 0.4, tap_x + 0.595, finger - 0.4)
    cuts(2, tap_x + 0.405, 0.4, tap_x + 0.595, finger - 0.4)

# follower
FOLLOW_Y = rcollector[2] - 0.28 - 0.61 - DEVICE_GAP - 3.78
qfollow = Hbt("qfollow", 0, FOLLOW_Y, bars="c")
power_taps(qfollow)
collector_sheet(qfollow, rcollector[2])
bypass_x, bypass_y = -7.5, rcollector[2] - 1.2
metal(3, bypass_x - 1.0, bypass_y - 0.8, -SHEET / 2 + 0.1, rcollector[2])
stack(bypass_x, bypass_y, 3, 6)
remitter = stripe_at_head("remitter", -stripe_width("remitter") / 2, qfollow.box.bottom - DEVICE_GAP - 0.33, 1)
head(remitter, remitter[3], 3)
head(remitter, remitter[2], 3)
emitter_sheet(qfollow, remitter[3])
OUTP_X = qfollow.box.right + 1.2
hwire(1, qfollow.by, qfollow.base.right - 0.05, OUTP_X, 0.24)
stack(OUTP_X, qfollow.by, 1, 2)

# cascode and ce, the drive band joining the follower's emitter resistor to the cascode collector
CE_X = 24.0
cascode_collector = remitter[2] - 8.0
qcascode = Hbt("qcascode", CE_X, cascode_collector - (qfollow.cy - qfollow.ey), bars="c")
qce = Hbt("qce", CE_X, qcascode.ey - (qcascode.box.height()) - ROW_GAP, bars="c")
for device in (qcascode, qce):
    power_taps(device)
metal(3, remitter[0] + 0.02, qcascode.cy - 0.115, CE_X + SHEET / 2, remitter[2] + 0.145)
emitter_sheet(qcascode, qce.cy - 0.115)
rdegen = stripe_at_head("rdegen", CE_X - stripe_width("rdegen") / 2, qce.box.bottom - DEVICE_GAP - 0.33, 1)
head(rdegen, rdegen[3], 3)
head(rdegen, rdegen[2], 3)
emitter_sheet(qce, rdegen[3])

# supply and ground rails, with the substrate tap under the ground rail
ground_high = rdegen[2] + 0.1
ground_low = ground_high - RAIL
RTOP_X = -13.0
hwire(3, (vcc_low + vcc_high) / 2, RTOP_X - 1.0, switch_right + 3.2, RAIL)
GROUND_LEFT = -134.0
hwire(3, (ground_low + ground_high) / 2, GROUND_LEFT, 48.0, RAIL)
tap_y = (ground_low + ground_high) / 2
instance(variant("ptap1", {"w": "40u", "l": "1u"}), db.DTrans(db.DVector(-10.0, tap_y - 0.5)))
cuts(1, -9.8, tap_y - 0.095, 29.8, tap_y + 0.095)
cuts(2, -9.8, tap_y - 0.095, 29.8, tap_y + 0.095)

# cascode base divider, left of the follower
rtop = stripe_at_head("rtop", RTOP_X - stripe_width("rtop") / 2, (vcc_low + vcc_high) / 2, 1)
rbottom = stripe_at_head("rbottom", RTOP_X - stripe_width("rbottom") / 2, rtop[2] - 2.0, 1)
head(rtop, rtop[3], 3)
head(rtop, rtop[2], 2)
head(rbottom, rbottom[3], 2)
head(rbottom, rbottom[2], 3)
vwire(2, RTOP_X, rbottom[3], rtop[2])
metal(3, rbottom[0] + 0.02, ground_low, rbottom[1] - 0.02, rbottom[2])
cascode_tap = RTOP_X + 1.5
hwire(1, qcascode.by, cascode_tap, qcascode.base.left + 0.05, 0.24)
stack(cascode_tap, qcascode.by, 1, 2)
divider_y = (rbottom[3] + rtop[2]) / 2
vwire(2, cascode_tap, qcascode.by, divider_y)
hwire(2, divider_y, RTOP_X, cascode_tap)
stack(RTOP_X, divider_y, 2, 6)

# ce base: coupling capacitor and the bias resistor from vbuf
CE_BASE_X = 46.5
hwire(1, qce.by, qce.base.right - 0.05, CE_BASE_X, 0.24)
stack(CE_BASE_X, qce.by, 1, 2)

# output stack reference: the folded rcomp, qref over rref, and rbias
BIAS_TOP = ground_low - 2.0
rcomp = [stripe("rcomp", -10.0 + k * (stripe_width("rcomp") + STRIPE_GAP), BIAS_TOP - body_length("rcomp")) for k in range(SEGMENTS["rcomp"])]
for k in range(SEGMENTS["rcomp"] - 1):
    y = rcomp[k][2] if k % 2 == 0 else rcomp[k][3]
    metal(1, rcomp[k][0] + 0.02, y - 0.15, rcomp[k + 1][1] - 0.02, y + 0.15)
head(rcomp[0], rcomp[0][3], 2)
head(rcomp[-1], rcomp[-1][3], 2)

REF_X = 16.0
rref = stripe_at_head("rref", REF_X - stripe_width("rref") / 2, ground_low - 1.0, 1)
head(rref, rref[3], 3)
head(rref, rref[2], 3)
metal(3, rref[0] + 0.02, rref[3], rref[1] - 0.02, ground_low + 0.1)
qref = Hbt("qref", REF_X, rref[2] - 0.33 - DEVICE_GAP - 3.33 - 1.0, "y", bars="c")
stack(REF_X, qref.ey, 2, 3)
vwire(3, REF_X, qref.ey, rref[2])
ref_tap = rcomp[-1][1] + 2.5
hwire(1, qref.by, ref_tap, qref.base.left + 0.05, 0.24)
stack(ref_tap, qref.by, 1, 2)
vwire(2, ref_tap, qref.by, rcomp[-1][3])
hwire(2, rcomp[-1][3], middle(rcomp[-1]), ref_tap)

rbias = stripe_at_head("rbias", CE_BASE_X - stripe_width("rbias") / 2, BIAS_TOP - 0.5, 1)
head(rbias, rbias[3], 2)
head(rbias, rbias[2], 2)
vwire(2, CE_BASE_X, qce.by, rbias[3])
VBUF_X = 26.0
hwire(2, qref.cy, qref.collector.left + 0.1, CE_BASE_X, BASE_WIRE)
vwire(2, CE_BASE_X, qref.cy, rbias[2])
stack(VBUF_X, qref.cy, 2, 4)

# mim arrays: the bypass on the left with the cascode base capacitor under it, the dc block on the
# right with its lower plates on ifout, and the vbuf capacitor between them under the reference.
# units keep 2 um apart, because the kit's
# top plates reach up to the mim edge on some sizes (TM1.b)
MIM_GAP = 2.0


# a split by split array of equal mims with its corner at (x, top) on the side given, plates tied
# on both metals; returns its lower and upper plates by (column, row) from the corner
def mim_array(name, x, top, split, side):
    width, length = SIZES[name]["w"] / split, SIZES[name]["l"] / split
    lower, upper = {}, {}
    for column in range(split):
        for row in range(split):
            left = x + side * column * (width + MIM_GAP) - (width if side < 0 else 0)
            bottom = top - (row + 1) * length - row * MIM_GAP
            lower[column, row], upper[column, row] = cmim(name, left, bottom, split)
    order = [(column, row) for row in range(split) for column in (range(split) if row % 2 == 0 else reversed(range(split)))]
    for n, plates, strap in ((5, lower, min(width, length) / 3), (6, upper, min(width, length) / 3)):
        for first, second in zip(order, order[1:]):
            a, b = plates[first].center(), plates[second].center()
            if abs(a.y - b.y) < 1e-6:
                hwire(n, a.y, a.x, b.x, strap)
            else:
                vwire(n, a.x, a.y, b.y, strap)
    return lower, upper


def extent(plates):
    boxes = list(plates.values())
    return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes))


LEFT_EDGE = -16.6
MIM_TOP = vcc_high - 0.6
bypass_lower, bypass_upper = mim_array("cbypass", LEFT_EDGE, MIM_TOP, 2, -1)
hwire(6, bypass_y, bypass_upper[0, 0].right - 1.0, bypass_x, 2.0)
for x in range(-30, int(GROUND_LEFT) + 10, -30):
    stack(x, tap_y, 3, 5, width=2.0, height=1.5)
ccascode_width, ccascode_length = mim_size("ccascode")
ccascode_plate, ccascode_top = cmim("ccascode", LEFT_EDGE - ccascode_width, extent(bypass_lower).bottom + 0.6 - MIM_GAP - ccascode_length)
ground_strap = min(ccascode_width, ccascode_length) / 3
vwire(5, ccascode_plate.center().x, ccascode_plate.center().y, bypass_lower[0, 1].bottom + 1.0, ground_strap)

# cascode base to its capacitor
vwire(6, RTOP_X, divider_y, ccascode_top.top - 4.0, 2.0)
hwire(6, ccascode_top.top - 4.0, ccascode_top.right - 1.0, RTOP_X, 2.0)

# dc block array and its output
RIGHT_EDGE = 77.0
block_lower, block_upper = mim_array("cblock", RIGHT_EDGE, MIM_TOP, 2, 1)
drive_y = (qcascode.cy + remitter[2]) / 2
drive_x = CE_X
stack(drive_x, drive_y, 3, 6, width=1.5, height=1.5)
hwire(6, drive_y, drive_x, block_upper[0, 0].left + 1.0, 4.0)
ifout_x = extent(block_lower).center().x
ifout_y = extent(block_lower).bottom - 5.0
metal(5, ifout_x - 5.0, ifout_y - 5.0, ifout_x + 5.0, extent(block_lower).bottom + 1.0)

# output filter under the drive wire, grounded on the rail
cfilter_width, cfilter_length = mim_size("cfilter")
cfilter_x = 34.5
cfilter_plate, cfilter_top = cmim("cfilter", cfilter_x, drive_y - 2.0 - MIM_GAP - cfilter_length)
metal(6, cfilter_top.center().x - 2.0, cfilter_top.top - 1.0, cfilter_top.center().x + 2.0, drive_y)
filter_ground_x = cfilter_plate.center().x
stack(filter_ground_x, tap_y, 3, 5, width=1.5, height=1.0)
metal(5, filter_ground_x - 1.0, tap_y - 0.8, filter_ground_x + 1.0, cfilter_plate.bottom + 0.5)

# input coupling capacitor beside the ce base, its lower plate on ce_base with no riser, since
# every femtofarad there comes off the ce's share of the gain
ccouple_width, ccouple_length = mim_size("ccouple")
ccouple_plate, ccouple_top = cmim("ccouple", cfilter_x + 2.1, ground_low - 3.6 - ccouple_length)
couple_x, couple_y = CE_BASE_X + 2.0, ccouple_plate.top - 2.0
hwire(2, rbias[3], CE_BASE_X, couple_x, 0.4)
vwire(2, couple_x, rbias[3], couple_y, 0.4)
stack(couple_x, couple_y, 2, 5)

# vbuf capacitor, its ground plate tied to the one under the bypass
cvbuf_lower, cvbuf_upper = mim_array("cvbuf", RTOP_X + 4.0, ccouple_plate.bottom - MIM_GAP - 0.6, 2, 1)
vbuf_entry = cvbuf_upper[0, 0].top + 3.0
vwire(4, VBUF_X, qref.cy, vbuf_entry, 1.0)
stack(VBUF_X, vbuf_entry, 4, 6)
vwire(6, VBUF_X, vbuf_entry, cvbuf_upper[0, 0].top - 1.0, 2.0)
hwire(5, cvbuf_lower[0, 1].center().y, ccascode_plate.center().x, cvbuf_lower[0, 1].center().x, ground_strap)

# ports
label(2, "outp", OUTP_X, qfollow.by)
label(6, "outn", ccouple_top.center().x, ccouple_top.center().y)
label(5, "ifout", ifout_x, ifout_y)
label(2, "vbuf", VBUF_X, qref.cy)
label(2, "vbuf_fb", middle(rcomp[0]), rcomp[0][3])
label(4, "hl_n", hl_x, -0.75)
label(3, "vcc", 0, (vcc_low + vcc_high) / 2)
label(3, "gnd", 0, tap_y)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
