import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    ACTIV, BASE_WIRE, CONT, GATPOLY, METAL, THICK_OXIDE, Hbt, begin, box, cmim, cuts, head,
    head_offsets, hwire, instance, label, metal, microns, mim_size, mos_cell, npn, outline, save,
    shapes, snap, stack, stripe_at_head, stripe_width, variant, vwire)

begin("lo_balun")


# the kit's HV NMOS leaves its fingers apart. sources meet in a Metal1 bar above the device,
# drains in a Metal2 bar above that and gates in a poly bar below, with a substrate tap on the
# left. returns the heights of the three bars and the device's right edge
def hv_nmos(name, x, y):
    x, y = snap(x), snap(y)
    cell = mos_cell(name)
    trans = db.DTrans(db.DVector(x, y))
    instance(cell, trans)
    gates = shapes(cell, GATPOLY)
    strips = sorted(shapes(cell, METAL[1]), key=lambda b: b.left)
    width = shapes(cell, ACTIV)[0].right
    finger = strips[0].height()

    def local(layer, x1, y1, x2, y2):
        box(layer, x + x1, y + y1, x + x2, y + y2)

    # gates
    for gate in gates:
        local(GATPOLY, gate.left, -0.6, gate.right, gate.bottom)
        centre = gate.center().x
        local(CONT, centre - 0.08, -0.83, centre + 0.08, -0.67)
    first, last = gates[0].left, gates[-1].right
    local(GATPOLY, first, -0.9, last, -0.6)
    local(METAL[1], first, -0.88, last, -0.62)
    local(THICK_OXIDE, -0.62, -1.2, width + 0.62, -0.3)

    # sources
    for strip in strips[::2]:
        local(METAL[1], strip.left, finger, strip.right, finger + 0.6)
    local(METAL[1], -2.0, finger + 0.6, width, finger + 1.0)

    # drains
    drains = [strip.center().x for strip in strips[1::2]]
    for centre in drains:
        local(METAL[1], centre - 0.145, 0.3, centre + 0.145, finger - 0.3)
        cuts(1, x + centre - 0.095, y + 0.4, x + centre + 0.095, y + finger - 0.4)
        local(METAL[2], centre - 0.145, 0.35, centre + 0.145, finger + 1.7)
    local(METAL[2], drains[0] - 0.145, finger + 1.2, drains[-1] + 0.145, finger + 1.7)
    cuts(2, x + drains[0], y + finger + 1.25, x + drains[-1], y + finger + 1.65)

    # substrate tap
    instance(variant("ptap1", {"w": "1u", "l": microns(finger)}), db.DTrans(db.DVector(x - 2.0, y)))
    local(METAL[1], -1.92, finger - 0.2, -1.08, finger + 1.0)

    return y + finger + 0.8, y + finger + 1.45, y - 0.75, x + width


# plan: the cb branch stands at x < 0 and the ce branch at x > 0, mirrored about the lo input,
# which enters at the bottom. the outputs leave at the top, towards the quad bases

COLUMN = 15.0
LINK = 1.2
ROW = outline("q3").height() + 1.6

# branches, cascode on top
q5 = Hbt("q5", -COLUMN, 0)
q3 = Hbt("q3", -COLUMN, ROW)
q4 = Hbt("q4", -COLUMN, 2 * ROW)
qref = Hbt("qref", COLUMN, 0, "x")
q1 = Hbt("q1", COLUMN, ROW, "x")
q2 = Hbt("q2", COLUMN, 2 * ROW, "x")

# emitters to the collectors below them
for side, cascode, device in ((-1, q4, q3), (1, q2, q1), (-1, q3, q5)):
    x = side * (COLUMN - LINK)
    stack(x, cascode.ey, 2, 3)
    vwire(3, x, cascode.ey, device.cy)
    stack(x, device.cy, 2, 3, width=0.67)

# loads and supply drops above each cascode
load_y = q4.box.top + 1.5
loads, drops = {}, {}
for side, load, drop in ((-1, "rload2", "rdrop2"), (1, "rload1", "rdrop1")):
    x = side * COLUMN
    loads[side] = stripe_at_head(load, x - stripe_width(load) / 2, load_y, 0)
    drops[side] = stripe_at_head(drop, x - stripe_width(drop) / 2, loads[side][3] + 2.0, 0)
    head(loads[side], load_y, 3)
    head(loads[side], loads[side][3], 2)
    head(drops[side], drops[side][2], 2)
    vwire(2, x, loads[side][3], drops[side][2], 1.0)
vcc_y = max(drop[3] for drop in drops.values()) + 1.5
for drop in drops.values():
    metal(1, drop[0] + 0.02, drop[3], drop[1] - 0.02, vcc_y)
    head(drop, vcc_y, 3)
for side, device in ((-1, q4), (1, q2)):
    stack(side * COLUMN, device.cy, 2, 3, width=0.67)
    vwire(3, side * COLUMN, device.cy, load_y)

# cascode and base divider in the middle, above the input
DIVIDER_X = 5.0
TRIM_X = 2.5
cecas_y = q3.by + head_offsets("rdiv3")[1] - head_offsets("rdiv3")[0]
rdiv3 = stripe_at_head("rdiv3", -DIVIDER_X - 0.5, q3.by, 0)
rdiv2 = stripe_at_head("rdiv2", -TRIM_X - 0.5, cecas_y, 0)
rdiv1 = stripe_at_head("rdiv1", -DIVIDER_X - 0.5, q4.by, 0)
for resistor, y in ((rdiv3, q3.by), (rdiv3, cecas_y), (rdiv2, cecas_y), (rdiv1, q4.by)):
    head(resistor, y, 2)
head(rdiv2, rdiv2[3], 3)
stack(-TRIM_X, q4.by, 2, 3, width=0.67)
vwire(3, -TRIM_X, q4.by, rdiv2[3])
metal(1, rdiv1[0] + 0.02, rdiv1[3], rdiv1[1] - 0.02, vcc_y)
head(rdiv1, vcc_y, 3)
hwire(2, cecas_y, -DIVIDER_X, DIVIDER_X - 1.0, BASE_WIRE)
stack(DIVIDER_X - 1.0, cecas_y, 2, 3)
vwire(3, DIVIDER_X - 1.0, cecas_y, q2.by)
stack(DIVIDER_X - 1.0, q2.by, 2, 3, width=0.67)

# cascode bases, out to their decoupling and in to the divider
CAP_LINK_X = COLUMN + 6.0
hwire(2, q4.by, -CAP_LINK_X, -TRIM_X, BASE_WIRE)
hwire(2, q2.by, DIVIDER_X - 1.0, CAP_LINK_X, BASE_WIRE)
for side in (-1, 1):
    stack(side * CAP_LINK_X, q4.by, 2, 6, width=0.67)

# input: the series resistor feeds the cb emitter, the base capacitor and its shunt the ce base
SERIES_X = 8.5
INPUT_Y = 3.1
hwire(2, q3.ey, -SERIES_X, q3.left + 0.1, 0.6)
stack(-SERIES_X, q3.ey, 2, 3)
rseries = stripe_at_head("rseries", -SERIES_X - stripe_width("rseries") / 2, INPUT_Y, 0)
vwire(3, -SERIES_X, q3.ey, rseries[3])
head(rseries, rseries[3], 3)
head(rseries, INPUT_Y, 6)
cbase_width, cbase_length = mim_size("cbase")
cbase_plate, cbase_top = cmim("cbase", -cbase_width / 2, INPUT_Y - cbase_length / 2 + 0.3)
hwire(6, INPUT_Y, -SERIES_X, 0, 1.64)

BASE_X = 6.5
rbase = stripe_at_head("rbase", BASE_X - stripe_width("rbase") / 2, INPUT_Y, 1)
vbal_y = rbase[2]
head(rbase, INPUT_Y, 6)
head(rbase, vbal_y, 4)
hwire(5, INPUT_Y, cbase_plate.right - 0.3, BASE_X, 1.0)
hwire(2, q1.by, BASE_X, q1.x, BASE_WIRE)
stack(BASE_X, q1.by, 2, 3, width=0.67)
vwire(3, BASE_X, q1.by, INPUT_Y)
cshunt_width, _ = mim_size("cshunt")
cshunt_plate, cshunt_top = cmim("cshunt", BASE_X - cshunt_width / 2, cbase_plate.top + 0.6)
vwire(6, BASE_X, INPUT_Y, cshunt_top.center().y, 1.64)

# reference, sink and emitter resistors
RESISTOR_Y = vbal_y - 1.3
SINK_X = 10.5
REF_X = 9.0
hwire(2, q5.by, q5.x, -SINK_X, BASE_WIRE)
stack(-SINK_X, q5.by, 2, 4, width=0.67)
vwire(4, -SINK_X, q5.by, vbal_y)
hwire(2, qref.by, qref.x, SINK_X, BASE_WIRE)
stack(SINK_X, qref.by, 2, 4, width=0.67)
vwire(4, SINK_X, qref.by, vbal_y)
for y in (qref.by, qref.cy):
    stack(qref.x + 0.3, y, 2, 3, width=0.67)
vwire(3, qref.x + 0.3, qref.by, qref.cy)
hwire(2, qref.ey, REF_X, qref.left + 0.1, 0.6)
stack(REF_X, qref.ey, 2, 3)
rref = stripe_at_head("rref", REF_X - stripe_width("rref") / 2, RESISTOR_Y, 1)
vwire(3, REF_X, qref.ey, RESISTOR_Y)
re5 = stripe_at_head("re5", -COLUMN - stripe_width("re5") / 2, RESISTOR_Y, 1)
re1 = stripe_at_head("re1", COLUMN - stripe_width("re1") / 2, RESISTOR_Y, 1)
stack(-COLUMN, q5.ey, 2, 3)
vwire(3, -COLUMN, q5.ey, RESISTOR_Y)
stack(COLUMN - LINK, q1.ey, 2, 3)
vwire(3, COLUMN - LINK, q1.ey, RESISTOR_Y)
SHUNT_X = 2.0
rshunt = stripe_at_head("rshunt", SHUNT_X - stripe_width("rshunt") / 2, RESISTOR_Y, 1)
for resistor in (rref, re5, re1):
    head(resistor, RESISTOR_Y, 3)
head(rshunt, RESISTOR_Y, 6)

# ground rail with its substrate tap
GROUND_HALF = 18.5
ground_y = min(resistor[2] for resistor in (rref, re5, re1, rshunt)) - 0.4
ground_bottom = ground_y - 4.0
metal(3, -GROUND_HALF, ground_bottom, GROUND_HALF, ground_y)
for resistor in (rref, re5, re1, rshunt):
    metal(3, resistor[0] + 0.02, ground_y - 0.5, resistor[1] - 0.02, resistor[2])
    head(resistor, resistor[2], 3)
tap_half = GROUND_HALF - 1.0
instance(variant("ptap1", {"w": microns(2 * tap_half), "l": "1u"}), db.DTrans(db.DVector(-tap_half, ground_bottom + 0.5)))
cuts(1, -tap_half + 0.2, ground_bottom + 0.905, tap_half - 0.2, ground_bottom + 1.095)
cuts(2, -tap_half + 0.2, ground_bottom + 0.905, tap_half - 0.2, ground_bottom + 1.095)
ground_link = ground_bottom + 1.0

# lo input: the dc block below the ground rail, its plates to the shunt resistor and the series one
PLATE_GAP = 3.0
cin_width, cin_length = mim_size("cin")
cap_row = ground_bottom - 2.6
cin_plate, cin_top = cmim("cin", -cin_width / 2, cap_row - cin_length)
vwire(6, SHUNT_X, RESISTOR_Y, cin_top.top - 1.0, 1.64)
vwire(5, -SERIES_X, INPUT_Y, cin_plate.top - 0.5, 1.0)

# shunt capacitor to ground
ground_plate_x = cshunt_plate.right + 0.9
hwire(5, cshunt_plate.center().y, cshunt_plate.right - 0.3, ground_plate_x, 1.0)
vwire(5, ground_plate_x, cshunt_plate.center().y, ground_link, 1.0)
stack(ground_plate_x, ground_link, 3, 5, width=0.67, height=0.67)

# cb base: its divider leg, a track down to its decoupling and the divider diode below
DIODE_X = COLUMN + 6.5
CB_BASE_X = COLUMN + 5.0
VBAL_X = COLUMN + 5.0
hwire(2, q3.by, -DIODE_X, -DIVIDER_X, BASE_WIRE)
rdiv4 = stripe_at_head("rdiv4", -DIODE_X - stripe_width("rdiv4") / 2, q3.by, 1)
head(rdiv4, q3.by, 2)
head(rdiv4, rdiv4[2], 2)
stack(-CB_BASE_X, q3.by, 2, 3, width=0.67)
ccb_width, ccb_length = mim_size("ccb")
ccb_plate, ccb_top = cmim("ccb", cin_plate.left - PLATE_GAP + 0.6 - ccb_width, cap_row - ccb_length)
cb_base_y = cap_row + 2.0
vwire(3, -CB_BASE_X, q3.by, cb_base_y)
stack(-CB_BASE_X, cb_base_y, 3, 6)
vwire(6, -CB_BASE_X, cb_base_y, ccb_top.top - 1.0, 1.64)

qdiv = Hbt("qdiv", -DIODE_X - 5.5, snap(rdiv4[2] - npn("qdiv")[3].center().y))
hwire(2, qdiv.cy, qdiv.x, -DIODE_X, BASE_WIRE)
for y in (qdiv.by, qdiv.cy):
    stack(qdiv.x + 0.3, y, 2, 3, width=0.67)
vwire(3, qdiv.x + 0.3, qdiv.by, qdiv.cy)

# divider switch, gated from vbal
switch_x = qdiv.box.left - 2.0 - mos_cell("mdiv").dbbox().width()
switch_y = ccb_plate.top + 1.8
source_y, drain_y, gate_y, switch_right = hv_nmos("mdiv", switch_x, switch_y)
ENABLE_X = qdiv.box.left - 1.0
hwire(2, qdiv.ey, ENABLE_X, qdiv.x, 0.6)
stack(ENABLE_X, qdiv.ey, 2, 3)
vwire(3, ENABLE_X, qdiv.ey, drain_y)
hwire(2, drain_y, switch_right - 1.5, ENABLE_X, 0.5)
stack(ENABLE_X, drain_y, 2, 3)
gate_x = switch_x + mos_cell("mdiv").dbbox().width() / 2
stack(gate_x, gate_y, 1, 4, width=1.0)
vwire(4, gate_x, gate_y, vbal_y)
hwire(4, vbal_y, gate_x, VBAL_X)

# cascode base decoupling beside each branch, its top plate reached from the base bar
CASCODE_GAP = 2.0
ccas_width, _ = mim_size("ccas1")
ccas_bottom = max(drain_y, qdiv.box.top) + 1.5
ccas1_plate, ccas1_top = cmim("ccas1", -CAP_LINK_X - CASCODE_GAP - ccas_width, ccas_bottom)
ccas2_plate, ccas2_top = cmim("ccas2", CAP_LINK_X + CASCODE_GAP, ccas_bottom)
hwire(6, q4.by, -CAP_LINK_X, ccas1_top.right - 1.0, 1.64)
hwire(6, q2.by, CAP_LINK_X, ccas2_top.left + 1.0, 1.64)

# vbal decoupling, below the ce branch as ccb is below the cb branch
cbal_width, cbal_length = mim_size("cbal")
cbal_plate, cbal_top = cmim("cbal", cin_plate.right + PLATE_GAP - 0.6, cap_row - cbal_length)
stack(VBAL_X, vbal_y, 4, 6)
vwire(6, VBAL_X, vbal_y, cbal_top.top - 1.0, 1.64)

# ground plates to the rail
stack(-GROUND_HALF + 0.8, ground_link, 3, 5, width=0.67, height=0.67)
stack(GROUND_HALF - 0.8, ground_link, 3, 5, width=0.67, height=0.67)
for side, lower, upper in ((-1, ccb_plate, ccas1_plate), (1, cbal_plate, ccas2_plate)):
    x = side * (GROUND_HALF - 0.8)
    vwire(5, x, lower.top - 0.5, ground_link, 1.0)
    outer = side * (CAP_LINK_X + CASCODE_GAP + 1.0)
    hwire(5, ground_link, x, outer, 1.0)
    vwire(5, outer, ground_link, upper.bottom + 0.5, 1.0)
stack(switch_x - 1.5, source_y, 1, 5)
vwire(5, switch_x - 1.5, source_y, ccas1_plate.bottom + 0.5, 1.0)

# supply rail
supply_half = max(COLUMN + 2.5, DIVIDER_X + 1.0)
metal(3, -supply_half, vcc_y - 1.0, supply_half, vcc_y + 1.0)

# output capacitors above the loads, with the supply bypass outside them
top_row = vcc_y + 3.0
cout_width, _ = mim_size("cout1")
cout2_plate, cout2_top = cmim("cout2", -COLUMN - cout_width / 2, top_row)
cout1_plate, cout1_top = cmim("cout1", COLUMN - cout_width / 2, top_row)
cdrop_width, _ = mim_size("cdrop1")
cdrop2_plate, cdrop2_top = cmim("cdrop2", cout2_plate.left - PLATE_GAP + 0.6 - cdrop_width, top_row)
cdrop1_plate, cdrop1_top = cmim("cdrop1", cout1_plate.right + PLATE_GAP - 0.6, top_row)
DROP_STEP = COLUMN + 3.5
DROP_X = COLUMN + 20.0
sides = ((-1, cout2_top, cdrop2_plate, cdrop2_top, ccas1_plate), (1, cout1_top, cdrop1_plate, cdrop1_top, ccas2_plate))
for side, cout_top, cdrop_plate, cdrop_top, ccas_plate in sides:
    x = side * COLUMN
    stack(x, load_y, 3, 6)
    vwire(6, x, load_y, cout_top.bottom + 1.0, 1.64)
    drop_y = (loads[side][3] + drops[side][2]) / 2
    hwire(2, drop_y, x, side * DROP_STEP, 1.0)
    stack(side * DROP_STEP, drop_y, 2, 4)
    hwire(4, drop_y, side * DROP_STEP, side * DROP_X)
    stack(side * DROP_X, drop_y, 4, 6)
    vwire(6, side * DROP_X, drop_y, cdrop_top.bottom + 1.0, 1.64)
    ground_x = ccas_plate.left + 1.0 if side < 0 else ccas_plate.right - 1.0
    vwire(5, ground_x, cdrop_plate.bottom + 0.5, ccas_plate.top - 0.5, 1.0)

# outputs leave upwards from the coupling capacitors' lower plates, side by side. the schematic
# names each top plate first, so lop and lon are the Metal5 plates and carry their substrate load
output_y = cout1_plate.top + 1.5
for x in (-COLUMN, COLUMN):
    vwire(5, x, cout1_plate.top - 0.5, output_y, 1.0)

# ports
label(5, "lop", -COLUMN, output_y)
label(5, "lon", COLUMN, output_y)
label(6, "lo", 0, cin_top.center().y)
label(4, "vbal", 0, vbal_y)
label(3, "vcc", 0, vcc_y)
label(3, "gnd", 0, (ground_y + ground_bottom) / 2)

save()
