import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    ACTIV, BASE_WIRE, CONT, GATPOLY, METAL, NWELL, SEGMENTS, SIZES, THICK_OXIDE, Hbt, begin,
    body_length, box, cmim, cuts, head, hwire, instance, label, metal, microns, middle, mim_size,
    mos_cell, save, shapes, stack, stripe, stripe_at_head, stripe_width, variant, vwire)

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

# series stripes a long resistor is folded into, which LVS merges
begin("if_buffer", segments={"rcomp": 10})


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
switch = mos_cell("mlow")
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

save()
