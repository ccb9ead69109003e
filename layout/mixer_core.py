import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    ACTIV, BASE_WIRE, CONT, FLIPS, GATPOLY, METAL, NWELL, THICK_OXIDE, Hbt, begin, body_length,
    box, cmim, cuts, head, hwire, instance, label, metal, microns, middle, mim_size, mos_cell,
    outline, save, shapes, stack, stripe, stripe_at_head, stripe_width, variant, vwire)

# spacings (um)
RAIL = 1.5
STRIPE_GAP = 1.0
TRACK = 0.9
HBT_GAP = 0.875
ROW_GAP = 1.09
RF_ROW_GAP = 2.89

# parallel stripes each resistor is drawn as, which LVS merges
begin("mixer_core", fingers={"rc3": 2, "rc4": 2, "rlp": 2, "rln": 2})


# a gap of 1 um keeps the salicide blocks 0.6 um apart. the bodies share either their lower or
# their upper edge
def bank(names, centre, bottom=None, top=None, gap=STRIPE_GAP):
    widths = [stripe_width(name) for name in names]
    left = centre - (sum(widths) + gap * (len(names) - 1)) / 2
    stripes = []
    for name, width in zip(names, widths):
        stripes.append(stripe(name, left, bottom if top is None else top - body_length(name)))
        left += width + gap
    return stripes


# the kit's HV PMOS leaves its fingers apart and its well untapped. sources meet in a Metal1 bar
# above the device, drains in a Metal2 bar above that and gates in a poly bar below, with an
# NWell tap on the outer side. returns the heights of the three bars, the source bar's outer end
# and the drain bar's ends
def hv_pmos(name, x, y, side):
    cell = mos_cell(name)
    trans = db.DTrans(FLIPS["" if side < 0 else "x"], db.DVector(x, y))
    instance(cell, trans)
    gates = shapes(cell, GATPOLY)
    strips = sorted(shapes(cell, METAL[1]), key=lambda b: b.left)
    width = shapes(cell, ACTIV)[0].right
    finger = strips[0].height()

    def local(layer, x1, y1, x2, y2):
        shape = trans * db.DBox(x1, y1, x2, y2)
        box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def local_cuts(n, x1, y1, x2, y2):
        shape = trans * db.DBox(x1, y1, x2, y2)
        cuts(n, shape.left, shape.bottom, shape.right, shape.top)

    # gates
    for gate in gates:
        local(GATPOLY, gate.left, -0.6, gate.right, gate.bottom)
        centre = gate.center().x
        local(CONT, centre - 0.08, -0.83, centre + 0.08, -0.67)
    first, last = gates[0].left, gates[-1].right
    local(GATPOLY, first, -0.9, last, -0.6)
    local(METAL[1], first, -0.88, last, -0.62)
    local(THICK_OXIDE, -0.62, -1.2, width + 0.62, -0.62)

    # sources
    for strip in strips[::2]:
        local(METAL[1], strip.left, finger, strip.right, finger + 0.6)
    local(METAL[1], -2.9, finger + 0.6, width + 0.8, finger + 1.0)

    # drains
    drains = [strip.center().x for strip in strips[1::2]]
    for centre in drains:
        local(METAL[1], centre - 0.145, 0.3, centre + 0.145, finger - 0.3)
        local_cuts(1, centre - 0.095, 0.4, centre + 0.095, finger - 0.4)
        local(METAL[2], centre - 0.145, 0.35, centre + 0.145, finger + 1.7)
    local(METAL[2], drains[0] - 0.145, finger + 1.2, drains[-1] + 0.145, finger + 1.7)
    local_cuts(2, drains[0], finger + 1.25, drains[-1], finger + 1.65)

    # well tap
    tap = trans * db.DPoint(-3.0, 0) if side < 0 else trans * db.DPoint(-2.0, 0)
    instance(variant("ntap1", {"w": "1u", "l": microns(finger)}), db.DTrans(db.DVector(tap.x, y)))
    local(METAL[1], -2.92, finger - 0.2, -2.08, finger + 1.0)
    local(NWELL, -3.3, -1.2, width + 0.62, finger + 0.62)

    heights = [(trans * db.DPoint(0, local_y)).y for local_y in (finger + 0.8, finger + 1.45, -0.75)]
    ends = sorted((trans * db.DPoint(local_x, 0)).x for local_x in (drains[0] - 0.145, drains[-1] + 0.145))
    return heights + [(trans * db.DPoint(-2.9, 0)).x, ends]


# outline of the HV PMOS with its tap and well, as (width of the well beyond the origin, drain bar height)
def pmos_extent(name):
    cell = mos_cell(name)
    finger = shapes(cell, METAL[1])[0].height()
    return shapes(cell, ACTIV)[0].right + 0.62, finger


# vertical plan: the supply rail runs along y = 0, the RF stage hangs below it and the quad with
# its tails stands above it, mirrored about x = 0

# supply rail
vcc_bottom = -RAIL

# loads, interdigitated n p n p so that each output's two stripes mirror the other's
loads = bank(["rln", "rlp", "rln", "rlp"], 0, RAIL + 1.5)
for left, right, lower, upper in loads:
    head((left, right), lower, 3)
    metal(3, left + 0.02, 0, right - 0.02, lower)
    head((left, right), upper, 3)
load_top = max(load[3] for load in loads)
outn_bar = load_top + TRACK
outp_bar = outn_bar + TRACK
columns = [middle(load) for load in loads]

# quad, common centroid: q5 and q8 to outp on one diagonal, q6 and q7 to outn on the other
quad_outline = outline("q8", "xy")
QUAD_X = columns[2] + 0.5 - min(outline(name, "xy").left for name in ("q5", "q6", "q7", "q8"))
ROW = quad_outline.height() + ROW_GAP
quad_low = outp_bar + 0.8 - quad_outline.bottom
q6 = Hbt("q6", -QUAD_X, quad_low, "y")
q8 = Hbt("q8", QUAD_X, quad_low, "xy")
q5 = Hbt("q5", -QUAD_X, quad_low + ROW, "y")
q7 = Hbt("q7", QUAD_X, quad_low + ROW, "xy")

# outputs: every device drops on Metal3 to the load below it, and one Metal2 bar a side joins
# an inner stripe to the far outer one, so outp and outn are mirror images but for the bar heights
for column, load, device in zip(columns, loads, (q6, q5, q7, q8)):
    vwire(3, column, load[3], device.cy)
    stack(column, device.cy, 2, 3, width=0.67)
    hwire(2, device.cy, column, device.x, BASE_WIRE)
for y, (first, second) in ((outn_bar, (0, 2)), (outp_bar, (1, 3))):
    hwire(2, y, columns[first], columns[second])
    stack(columns[first], y, 2, 3)
    stack(columns[second], y, 2, 3)

# tail cascodes, tails and the reference diode
tail_outline = outline("qta", "y")
TAIL_X = -outline("qref", "y").left + HBT_GAP - tail_outline.left
qca = Hbt("qca", -TAIL_X, quad_low + 2 * ROW, "y")
qcb = Hbt("qcb", TAIL_X, quad_low + 2 * ROW, "xy")
qta = Hbt("qta", -TAIL_X, quad_low + 3 * ROW, "y")
qtb = Hbt("qtb", TAIL_X, quad_low + 3 * ROW, "xy")
qref = Hbt("qref", 0, quad_low + 3 * ROW, "y")
EMITTER_X = max(TAIL_X + max(qca.half, qcb.half) + 0.575, QUAD_X + max(q5.half, q6.half, q7.half, q8.half) + 3.025)
tail_bottom = qta.box.top + 1.45
rta = stripe("rta", -TAIL_X - stripe_width("rta") / 2, tail_bottom)
rtb = stripe("rtb", TAIL_X - stripe_width("rtb") / 2, tail_bottom)
rref = stripe("rref", -stripe_width("rref") / 2, tail_bottom)

for side, column, cascode, tail, degeneration in ((-1, (q6, q5), qca, qta, rta), (1, (q8, q7), qcb, qtb, rtb)):
    x = side * EMITTER_X
    for device in column:
        inner = device.left + 0.1 if side < 0 else device.right - 0.1
        hwire(2, device.ey, x, inner, 0.6)
        stack(x, device.ey, 2, 3, height=0.67)
    hwire(2, cascode.cy, x, cascode.x, BASE_WIRE)
    stack(x, cascode.cy, 2, 3)
    vwire(3, x, column[0].ey, cascode.cy, 0.6)
    stack(cascode.x, cascode.ey, 2, 3)
    vwire(3, cascode.x, cascode.ey, tail.cy)
    stack(tail.x, tail.cy, 2, 3)
    stack(tail.x, tail.ey, 2, 3)
    vwire(3, tail.x, tail.ey, degeneration[2])
    head(degeneration, degeneration[2], 3)

CASCODE_TAP = EMITTER_X + 2.0
hwire(2, qca.by, qca.left - 0.05, CASCODE_TAP, BASE_WIRE)
stack(CASCODE_TAP, qca.by, 2, 4)
hwire(2, qta.by, qta.left - 0.05, qtb.right + 0.05, BASE_WIRE)
diode_x = qref.half - 0.425
stack(-diode_x, qref.cy, 2, 3)
vwire(3, -diode_x, qref.cy, qref.by)
stack(-diode_x, qref.by, 2, 3)
stack(diode_x, qref.ey, 2, 3)
vwire(3, diode_x, qref.ey, rref[2])
hwire(3, rref[2], diode_x, middle(rref))
head(rref, rref[2], 3)

# lo bias resistors
LO_X = EMITTER_X + 3.8
rbp = stripe_at_head("rbp", -LO_X - stripe_width("rbp") / 2, q5.by, 1)
rbn = stripe_at_head("rbn", LO_X - stripe_width("rbn") / 2, q6.by, 0)
head(rbp, rbp[3], 2)
hwire(2, q5.by, -LO_X, q7.right + 0.05, BASE_WIRE)
head(rbn, rbn[2], 2)
hwire(2, q6.by, q6.left - 0.05, LO_X, BASE_WIRE)
# vlo runs over the supply rail, since under the coupling capacitors it put 3 fF on ea
VLO_Y = 0
head(rbp, rbp[2], 4)
vwire(4, -LO_X, rbp[2], VLO_Y)
head(rbn, rbn[3], 4)
vwire(4, LO_X, rbn[3], VLO_Y)

# coupling capacitors, lo and cascode bias decoupling
CAP_X = LO_X + max(stripe_width("rbp"), stripe_width("rbn")) / 2 + 1.2
coupling_width = max(mim_size("cc3")[0], mim_size("cc4")[0])
# the plates keep 2.4 um from the supply rail
coupling_bottom = RAIL + 3.0
cc3_plate, cc3_top = cmim("cc3", -CAP_X - mim_size("cc3")[0], coupling_bottom)
cc4_plate, cc4_top = cmim("cc4", CAP_X, coupling_bottom)
emitter_link = (q6.ey + q5.ey) / 2
C_LINK_X = CAP_X + 1.22
for side, plate in ((-1, cc3_plate), (1, cc4_plate)):
    stack(side * EMITTER_X, emitter_link, 3, 5, height=0.67)
    hwire(5, emitter_link, side * EMITTER_X, plate.right - 0.3 if side < 0 else plate.left + 0.3, 1.0)

# the top plates of the two rows face each other, so the rows keep 4 um apart
decouple_bottom = max(cc3_plate.top, cc4_plate.top) + 3.9
cpl_plate, cpl_top = cmim("cpl", -CAP_X - mim_size("cpl")[0], decouple_bottom)
cpc_plate, cpc_top = cmim("cpc", CAP_X, decouple_bottom)
VLO_X = CAP_X + max(coupling_width, mim_size("cpl")[0], mim_size("cpc")[0]) + 2.5
bias_link = decouple_bottom + min(mim_size("cpl")[1], mim_size("cpc")[1]) / 2
hwire(4, VLO_Y, -VLO_X, LO_X)
vwire(4, -VLO_X, VLO_Y, bias_link)
stack(-VLO_X, bias_link, 4, 6)
hwire(6, bias_link, -VLO_X, cpl_top.left + 1.0, 2.0)
stack(VLO_X, bias_link, 4, 6)
hwire(6, bias_link, VLO_X, cpc_top.right - 1.0, 2.0)
supply_link = bias_link + min(mim_size("cpl")[1], mim_size("cpc")[1]) / 4

# rf stage, mirrored about the rf input
VCC3_Y = vcc_bottom - 1.2
rc_top = vcc_bottom - 2.5
rf_outline = outline("q3")
RF_X = max(3.0, stripe_width("r3") / 2 + 1.0) - min(outline(name, flip).left for name, flip in (("q1", ""), ("q3", ""), ("q2", "x"), ("q4", "x")))
collector = bank(["rc3", "rc4", "rc4", "rc3"], 0, top=rc_top)
C_LINK_Y = min(resistor[2] for resistor in collector) - 0.52
UPPER_ROW = C_LINK_Y - 1.62 - rf_outline.top
LOWER_ROW = UPPER_ROW - rf_outline.height() - RF_ROW_GAP
q3 = Hbt("q3", -RF_X, UPPER_ROW, bars="c")
q4 = Hbt("q4", RF_X, UPPER_ROW, "x", bars="c")
# in stays in Metal1, since Metal2 bars beside the emitter strips coupled 5 fF onto e1 and e2
q1 = Hbt("q1", -RF_X, LOWER_ROW, bars="")
q2 = Hbt("q2", RF_X, LOWER_ROW, "x", bars="c")

# collector resistors, interdigitated 3 4 4 3
for left, right, lower, upper in (collector[0], collector[3]):
    metal(1, left + 0.02, upper, right - 0.02, VCC3_Y + 0.15)
    head((left, right), VCC3_Y, 3)
    metal(1, left + 0.02, C_LINK_Y - 0.15, right - 0.02, lower)
    head((left, right), C_LINK_Y, 3)
for resistor in collector[1:3]:
    head(resistor, resistor[3], 2)
    head(resistor, resistor[2], 2)
rc_upper, rc_lower = collector[1][3], collector[1][2]
VCC4_X = collector[3][1] + 1.5
hwire(2, rc_upper, collector[1][0], VCC4_X, 0.3)
stack(VCC4_X, rc_upper, 2, 3)
vwire(3, VCC4_X, rc_upper, VCC3_Y)
hwire(3, C_LINK_Y, -C_LINK_X, collector[3][1] - 0.1)
stack(q3.x, C_LINK_Y, 2, 3)
vwire(2, q3.x, C_LINK_Y, q3.cy)
hwire(2, rc_lower, collector[1][0], q4.x, 0.3)
vwire(2, q4.x, rc_lower, q4.cy)
stack(q4.x, C_LINK_Y, 2, 3)
hwire(3, C_LINK_Y, q4.x, C_LINK_X)
for side in (-1, 1):
    stack(side * C_LINK_X, C_LINK_Y, 3, 6)
    vwire(6, side * C_LINK_X, C_LINK_Y, (cc3_top if side < 0 else cc4_top).bottom + 1.0, 1.64)

# common base, mirror and cascode
IN_Y = q1.by
hwire(2, q3.ey, q3.right - 0.1, 0, 1.2)
r3 = stripe_at_head("r3", -stripe_width("r3") / 2, IN_Y, 0)
stack(0, q3.ey, 2, 3)
vwire(3, 0, q3.ey, r3[3])
head(r3, r3[3], 3)
inner = q1.right + 0.05
metal(1, inner - 0.2, IN_Y - 0.2, q2.base.left + 0.25, IN_Y + 0.2)
metal(1, q1.right - 0.1, q1.cy - 0.22, inner + 0.2, q1.cy + 0.22)
metal(1, inner - 0.2, IN_Y, inner + 0.2, q1.cy)
link = RF_X + min(q4.half, q2.half) - 0.4
stack(link, q4.ey, 2, 3)
vwire(3, link, q4.ey, q2.cy)
stack(link, q2.cy, 2, 3, width=0.67)

# cascode base resistors beside the outer ends of the q3 and q4 base bars, joined on vb_cb below
rb3 = stripe_at_head("rb3", q3.box.left - 1.0 - stripe_width("rb3"), q3.by, 1)
rb4 = stripe_at_head("rb4", q4.box.right + 1.0, q4.by, 1)
metal(1, rb3[1] - 0.02, q3.by - 0.12, q3.base.left + 0.05, q3.by + 0.12)
metal(1, q4.base.right - 0.05, q4.by - 0.12, rb4[0] + 0.02, q4.by + 0.12)
VB_Y = min(rb3[2], rb4[2]) - 0.6
for resistor in (rb3, rb4):
    head(resistor, resistor[2], 2)
    vwire(2, middle(resistor), resistor[2], VB_Y)

# emitter resistors
for side, device, name in ((-1, q1, "r1"), (1, q2, "r2")):
    upper = device.box.bottom - 1.27
    resistor = stripe_at_head(name, side * RF_X - stripe_width(name) / 2, upper, 1)
    x = side * (RF_X + device.half - 0.4)
    stack(x, device.ey, 2, 3)
    vwire(3, x, device.ey, upper)
    hwire(3, upper, x, side * RF_X)
    head(resistor, upper, 3)
    head(resistor, resistor[2], 3)
    if side < 0:
        r1 = resistor
    else:
        r2 = resistor
RF_GROUND = min(r1[2], r2[2]) - 3.04
for resistor in (r1, r2):
    metal(3, resistor[0] + 0.02, RF_GROUND, resistor[1] - 0.02, resistor[2])

# rc switches, their lp resistors and rf bypass capacitors
SERIES_X = max(-q3.box.left, q4.box.right) + 2.25 + max(stripe_width("rs3"), stripe_width("rs4")) / 2
switch_reach, finger = pmos_extent("ms3")
switch_y = VCC3_Y - finger - 1.45
bypass_top = switch_y - 1.8
for side, switch, series, bypass in ((-1, "ms3", "rs3", "cs3"), (1, "ms4", "rs4", "cs4")):
    resistor = stripe(series, side * SERIES_X - stripe_width(series) / 2, vcc_bottom - 2.9 - body_length(series))
    near = resistor[0] if side < 0 else resistor[1]
    switch_x = near + side * (2.28 + switch_reach)
    source_y, drain_y, gate_y, outer, drain_ends = hv_pmos(switch, switch_x, switch_y, side)
    metal(1, outer, source_y, outer - side * 0.6, -0.3)
    stack(outer - side * 0.3, -0.6, 1, 3)
    gate_x = switch_x - side * (switch_reach - 0.62) / 2
    stack(gate_x, gate_y, 1, 4, width=1.0)
    hwire(3, VCC3_Y, drain_ends[0] if side < 0 else drain_ends[1], VCC4_X if side > 0 else collector[3][1] - 0.1)

    outer_head = near - side * 0.41
    metal(1, outer_head - 0.39, resistor[3], outer_head + 0.39, -0.45)
    stack(outer_head, -0.6, 1, 3)
    inner_head = (resistor[1] - 0.5) if side < 0 else (resistor[0] + 0.5)
    cuts(1, inner_head - 0.4, resistor[2] - 0.095, inner_head + 0.4, resistor[2] + 0.095)
    vwire(2, inner_head, resistor[2], VCC3_Y, 0.6)
    stack(inner_head, VCC3_Y, 2, 3)

    width, length = mim_size(bypass)
    plate, top_plate = cmim(bypass, near - 2.5 - width if side < 0 else near + 2.5, bypass_top - length)
    bypass_x = top_plate.right - 3.6 if side < 0 else top_plate.left + 3.6
    stack(bypass_x, VCC3_Y, 3, 6)
    vwire(6, bypass_x, VCC3_Y, top_plate.top - 1.0, 1.64)
    if side < 0:
        cs3_plate, hl_x = plate, gate_x
    else:
        cs4_plate = plate
VCC_X = max(VLO_X + 2.5, -cs3_plate.left + 3.9, cs4_plate.right + 3.9)
for side, plate in ((-1, cs3_plate), (1, cs4_plate)):
    hwire(5, plate.center().y, side * VCC_X, plate.left + 0.5 if side < 0 else plate.right - 0.5, 1.0)
    vwire(5, side * VCC_X, plate.center().y, supply_link, 1.0)
    stack(side * VCC_X, 0, 3, 5, width=0.67, height=0.67)
for side, plate in ((-1, cpl_plate), (1, cpc_plate)):
    hwire(5, supply_link, side * VCC_X, plate.left + 0.5 if side < 0 else plate.right - 0.5, 1.0)
# hl_n steps below the collector links when a long rc brings them down to its height
hl_y = gate_y if abs(gate_y - C_LINK_Y) > 0.8 else C_LINK_Y - 0.8
for x in (hl_x, -hl_x):
    vwire(4, x, gate_y, hl_y)
hwire(4, hl_y, hl_x, -hl_x)
EDGE = VCC_X + 0.5
hwire(3, 0, -EDGE, EDGE, 2 * RAIL)

# bias pull-downs
PULL_X = VCC_X + 2.5
rpb = stripe("rpb", -PULL_X - stripe_width("rpb") / 2, VB_Y - 3.4)
rpc = stripe("rpc", PULL_X - stripe_width("rpc") / 2, VB_Y - 3.4)

# upper ground rail
GROUND_X = PULL_X + 3.0
ground_top = max(rta[3], rtb[3], rref[3]) + 1.2 + RAIL
tap_half = TAIL_X - max(stripe_width("rta"), stripe_width("rtb")) / 2 - 0.5
for resistor in (rta, rtb, rref):
    metal(1, resistor[0] + 0.02, resistor[3], resistor[1] - 0.02, ground_top)
    # a head over the substrate tap would put a second via row on its own
    if resistor[1] < -tap_half or resistor[0] > tap_half:
        head(resistor, ground_top, 3)
hwire(3, ground_top, -GROUND_X, PULL_X - stripe_width("rpc") / 2 - 0.6 - RAIL, 2 * RAIL)
instance(variant("ptap1", {"w": microns(2 * tap_half), "l": "1u"}), db.DTrans(db.DVector(-tap_half, ground_top - 0.5)))
cuts(1, -tap_half + 0.2, ground_top - 0.095, tap_half - 0.2, ground_top + 0.095)
cuts(2, -tap_half + 0.2, ground_top - 0.095, tap_half - 0.2, ground_top + 0.095)

# cascode bias to its pull-down, across the middle of cpc and clear of cc4
vcas_y = bias_link
vwire(4, CASCODE_TAP, qca.by, vcas_y)
hwire(4, vcas_y, CASCODE_TAP, VLO_X)
vwire(4, VLO_X, vcas_y, rpc[3])
hwire(4, rpc[3], VLO_X, PULL_X)
head(rpc, rpc[3], 4)
head(rpc, rpc[2], 3)

# rf dc block and vb_cb decoupling
cin_top_y = min(RF_GROUND - 4.0, cs3_plate.bottom - 1.4, cs4_plate.bottom - 1.4)
cin_width, cin_length = mim_size("cin")
cin_plate, cin_top = cmim("cin", -cin_width / 2, cin_top_y - cin_length)
stack(0, IN_Y, 1, 5, width=0.67)
vwire(5, 0, IN_Y, cin_plate.top - 0.5, 1.0)
metal(6, -1.0, cin_top.bottom, 1.0, cin_top.bottom + 2.0)
# cpb sits 10 um from the dc block, because at 4 um its plate edge coupled 1.6 fF onto rf
cpb_width, cpb_length = mim_size("cpb")
cpb_plate, cpb_top = cmim("cpb", min(cin_plate.left - 8.4 - cpb_width, -PULL_X - 2.0), cin_top_y - cpb_length)
hwire(2, VB_Y, -PULL_X, middle(rb4))
vb_stack = RF_GROUND + 5.0
vwire(2, -PULL_X, VB_Y, vb_stack)
stack(-PULL_X, vb_stack, 2, 6)
vwire(6, -PULL_X, vb_stack, cpb_top.top - 1.0, 1.64)
# the ground link takes the outer corner of cpb, clear of the cs3 plate above it
ground_plate_x = cpb_plate.left + 1.0
vwire(5, ground_plate_x, cpb_plate.top - 0.5, RF_GROUND, 1.0)
stack(ground_plate_x, RF_GROUND, 3, 5, width=0.67, height=0.67)
head(rpb, rpb[2], 2)
head(rpb, rpb[3], 3)
metal(3, rpb[0] + 0.02, ground_top, rpb[1] - 0.02, rpb[3])
metal(3, rpc[0] + 0.02, RF_GROUND, rpc[1] - 0.02, rpc[2])

# lower ground rail
hwire(3, RF_GROUND, min(ground_plate_x + RAIL - 0.6, -GROUND_X), PULL_X + 0.5, 2 * RAIL)
rf_tap = max(RF_X, 15.0)
instance(variant("ptap1", {"w": microns(2 * rf_tap), "l": "1u"}), db.DTrans(db.DVector(-rf_tap, RF_GROUND - 0.5)))
cuts(1, -rf_tap + 0.2, RF_GROUND - 0.095, rf_tap - 0.2, RF_GROUND + 0.095)
cuts(2, -rf_tap + 0.2, RF_GROUND - 0.095, rf_tap - 0.2, RF_GROUND + 0.095)
vwire(3, -GROUND_X, RF_GROUND, ground_top, 2.0)

# ports
label(6, "rf", 0, cin_top.bottom + 1.0)
label(2, "lop", -LO_X, q5.by)
label(2, "lon", LO_X, q6.by)
label(3, "outp", columns[3], load_top)
label(3, "outn", columns[0], load_top)
label(2, "vb_cb", -PULL_X, VB_Y)
label(4, "vlo", -VLO_X, VLO_Y)
label(2, "vtail", 0, qta.by)
label(4, "vcas", VLO_X, vcas_y)
label(4, "hl_n", 0, hl_y)
label(3, "vcc", 0, 0)
label(3, "gnd", 0, RF_GROUND)

save()
