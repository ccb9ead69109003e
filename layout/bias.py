import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL, NWELL, SEGMENTS, SIZES, THICK_OXIDE, VIA, begin, box, cuts,
    instance, label, metal, microns, mos_cell, npn, save, shapes, snap, stack, variant)

# spacings (um)
LANE = 0.3
TRACK = 0.4
RAIL_TRACK = 0.8
PITCH = 0.65
MOS_GAP = 1.0
KIND_GAP = 3.0
STRIPE_GAP = 1.0
SPACE = 0.21

# long rppd bodies are drawn as equal stripes in series, which LVS merges
begin("bias", segments={"rlp": 10, "r2": 8, "rs": 4, "rkick": 4}, upright_margin=0.001)


# a via where a lane meets its track, enclosed by the two wires alone
def track_via(n, x, y):
    box(VIA[n], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Part:
    """A placed device: its x extent, its height above the row line and its pins as (net, x, y, metal)."""

    def __init__(self, width, height, draw):
        self.width, self.height, self.draw = width, height, draw


# an HV MOS with its fingers upright: gates meet in a poly bar below the active, sources in a
# Metal1 bar above it and drains in a Metal2 bar above that. facing -1 mirrors it about the row
# line, so that its bars face down. nets are (drain, gate, source)
def mos(name, width, fingers, nets, facing=1):
    cell = mos_cell(name, width, fingers)
    gates = shapes(cell, GATPOLY)
    strips = sorted(shapes(cell, METAL[1]), key=lambda b: b.left)
    active = shapes(cell, ACTIV)[0].right
    finger = strips[0].height()

    def draw(x, y):
        trans = db.DTrans(db.DTrans.R0 if facing > 0 else db.DTrans.M0, db.DVector(x + 0.8, y))

        def local(layer, x1, y1, x2, y2):
            shape = trans * db.DBox(x1, y1, x2, y2)
            box(layer, shape.left, shape.bottom, shape.right, shape.top)

        def point(px, py):
            return trans * db.DPoint(px, py)

        instance(cell, trans)

        # gates
        for gate in gates:
            local(GATPOLY, gate.left, -0.6, gate.right, gate.bottom)
            centre = gate.center().x
            local(CONT, centre - 0.08, -0.83, centre + 0.08, -0.67)
        local(GATPOLY, gates[0].left, -0.9, gates[-1].right, -0.6)
        local(METAL[1], gates[0].left, -0.88, active + 0.745, -0.62)
        local(THICK_OXIDE, -0.62, -1.2, active + 0.62, finger + 0.52)

        # sources
        sources = strips[::2]
        for strip in sources:
            local(METAL[1], strip.left, finger, strip.right, finger + 0.6)
        local(METAL[1], -0.8, finger + 0.6, sources[-1].right, finger + 1.0)

        # drains
        drains = [strip.center().x for strip in strips[1::2]]
        for centre in drains:
            via = trans * db.DBox(centre - 0.095, min(0.4, finger / 2 - 0.095), centre + 0.095, max(finger - 0.4, finger / 2 + 0.095))
            cuts(1, via.left, via.bottom, via.right, via.top)
            local(METAL[2], centre - 0.145, min(0.35, finger / 2), centre + 0.145, finger + 1.7)
        local(METAL[2], drains[0] - 0.145, finger + 1.2, drains[-1] + 0.145, finger + 1.7)

        drain, gate, source = nets
        places = ((source, -0.55, finger + 0.8, 1), (drain, (drains[0] + drains[-1]) / 2, finger + 1.45, 2), (gate, active + 0.6, -0.75, 1))
        return [(net, point(px, py).x, point(px, py).y, n) for net, px, py, n in places]

    part = Part(active + 1.55, finger + 1.7, draw)
    drains = [strip.center().x for strip in strips[1::2]]
    part.offsets = [0.25, 0.8 + (drains[0] + drains[-1]) / 2, active + 1.4]
    part.nets = [nets[2], nets[0], nets[1]]
    return part


def device_mos(name, facing=1, width=None, fingers=None, nets=None):
    size = SIZES[name]
    return mos(name, width or size["w"], fingers or size.get("ng", 1), nets or size["nodes"][:3], facing)


# the two mirror copies of one output, as two-finger units side by side in turn, with a shorted
# one-finger dummy at each end
def mirror_pair(first, second):
    units = {}
    for name in (first, second):
        size = SIZES[name]
        count = size["ng"] // 2
        units[name] = [(name, size["w"] * 2 / size["ng"], 2, size["nodes"][:3])] * count
    order, taken = [], {first: 0, second: 0}
    while len(order) < len(units[first]) + len(units[second]):
        pick = min((first, second), key=lambda name: (taken[name] + 0.5) / len(units[name]) if taken[name] < len(units[name]) else 2)
        order.append(units[pick][taken[pick]])
        taken[pick] += 1
    dummies = [(order[0][0], order[0][1] / 2, 1, ("vcc", "vcc", "vcc")), (order[-1][0], order[-1][1] / 2, 1, ("vcc", "vcc", "vcc"))]
    return [dummies[0], *order, dummies[1]]


def rppd(width, length):
    return variant("rppd", {"w": microns(width), "l": microns(length), "b": "0"})


# an rppd as equal stripes in series, joined head to head. an even count brings both ends
# to the upper heads, and a single stripe takes its lower end out to its left
def resistor(name):
    size = SIZES[name]
    count = SEGMENTS.get(name, 1)
    width, length = size["w"], round(size["l"] / count, 4)
    cell = rppd(width, length)
    lower, upper = (head.center().y for head in shapes(cell, METAL[1]))
    pitch = width + STRIPE_GAP
    margin = 0.9 if count == 1 else 0.0

    def draw(x, y):
        left = x + margin
        for index in range(count):
            instance(cell, db.DTrans(db.DVector(snap(left + index * pitch), y)))
        for index in range(count - 1):
            height = lower if index % 2 == 0 else upper
            metal(1, left + index * pitch + 0.02, y + height - 0.15, left + (index + 1) * pitch + width - 0.02, y + height + 0.15)
        first, second = size["nodes"][:2]
        pins = [(first, left + width / 2, y + upper, 1)]
        if count == 1:
            metal(1, left - 0.75, y + lower - 0.15, left + 0.02, y + lower + 0.15)
            pins.append((second, left - 0.6, y + lower, 1))
        else:
            pins.append((second, left + (count - 1) * pitch + width / 2, y + upper, 1))
        return pins

    return Part(margin + count * pitch - STRIPE_GAP, length + 0.43, draw)


# an npn13G2 with its collector bar above the emitter. base and collector leave sideways on Metal1
# to keep their vias clear of the emitter's Metal2
def hbt(name, emitter_pin=0):
    cell, emitter, base, collector = npn(name)
    outline = cell.dbbox()

    def draw(x, y):
        origin = db.DVector(x - outline.left, y - outline.bottom)
        instance(cell, db.DTrans(origin))
        collector_y, base_y = collector.center().y + origin.y, base.center().y + origin.y
        metal(1, collector.right + origin.x - 0.05, collector_y - 0.12, collector.right + origin.x + 0.82, collector_y + 0.12)
        metal(1, base.left + origin.x - 0.82, base_y - 0.12, base.left + origin.x + 0.05, base_y + 0.12)
        first = emitter.left + 0.925 + origin.x
        nodes = SIZES[name]["nodes"]
        return [(nodes[0], collector.right + origin.x + 0.65, collector_y, 1),
                (nodes[1], base.left + origin.x - 0.65, base_y, 1),
                (nodes[2], first + emitter_pin * 1.85, emitter.center().y + origin.y, 2)]

    return Part(outline.width(), outline.height(), draw), emitter, outline


# a cap_cmim with tabs below it, the Metal5 plate on the left and the top plate on the right.
# it lies over the pmos rows, which use nothing above Metal4
def capacitor(name):
    size = SIZES[name]
    width, length = size["w"], size["l"]
    cell = variant("cmim", {"w": microns(width), "l": microns(length)})

    def draw(x, y):
        origin = db.DVector(x + 0.6, y)
        instance(cell, db.DTrans(origin))
        metal(5, origin.x + 0.7, origin.y - 2.0, origin.x + 1.3, origin.y)
        stack(origin.x + 1.0, origin.y - 1.7, 4, 5)
        metal(6, origin.x + width - 2.82, origin.y - 3.72, origin.x + width - 1.18, origin.y + 2.0)
        stack(origin.x + width - 2.0, origin.y - 2.9, 4, 6)
        top_plate, plate = size["nodes"][:2]
        return [(top_plate, origin.x + width - 2.0, origin.y - 2.9, 4), (plate, origin.x + 1.0, origin.y - 1.7, 4)]

    part = Part(width + 1.2, length + 0.6, draw)
    part.offsets = [width - 1.4, 1.6]
    part.nets = size["nodes"][:2]
    return part


# every pin reaches its net's track in the channel on one straight lane. the pmos rows face down
# onto the channel in one well: the near row's lanes are Metal2, the far row's Metal4 through the
# near row. everything below the channel faces up and uses Metal4
NEAR_ROW = ["mi1p", "mi2p", "mkeep", "mrunp", "mpd", "mpa", "mvd", "mnfv", "mnfp", "mvbup",
            ("mtailv", "mtailp"), ("mbalv", "mbalp"), ("mbufv", "mbufp"), "sbuf", "sbufhold"]
FAR_ROW = [("mbufhlv", "mbufhlp"), ("mfeedv", "mfeedp"), ("mfeedhlv", "mfeedhlp"), "sfeedmode", "sfeedhold",
           "mrcs", "mrcp", "msp", "msm", "mlowp", "mupp", "mhlp1", "mhlp2"]


def pmos_parts(entries):
    parts = []
    for entry in entries:
        if isinstance(entry, tuple):
            parts += [device_mos(name, -1, width, fingers, nets) for name, width, fingers, nets in mirror_pair(*entry)]
        else:
            parts.append(device_mos(entry, -1))
    return parts


near_parts, far_parts = pmos_parts(NEAR_ROW), pmos_parts(FAR_ROW)

# bottom row: nmos, hbts and resistors, facing up onto the channel.
# the delta-vbe pair is one column, the nx 1 device below the nx 8 and centred on it
qb_part, qb_emitter, qb_outline = hbt("qb", emitter_pin=1)
qa_part, qa_emitter, qa_outline = hbt("qa")
PAIR_GAP = 0.6


def delta_vbe(x, y):
    pins = qa_part.draw(x + qb_emitter.center().x - qb_outline.left - (qa_emitter.center().x - qa_outline.left), y)
    return pins + qb_part.draw(x, y + qa_outline.height() + PAIR_GAP)


delta_part = Part(qb_outline.width(), qa_outline.height() + PAIR_GAP + qb_outline.height(), delta_vbe)

# the rf stack replica stands beside the rf current sense
BOTTOM_ROW = ["rlp", "mi1n", "mi2n", "msense", "mkick", "rkick", "mrunn", "delta", "r1", "mca", "mcb", "mf", "r2",
              "mnd", "msink", "rlo", "rcas", "q1r", "r1r", "q3r", "r3r", "qs", "rs", "mscas",
              "msth", "mslp", "mlown", "mupn", "mhln", "mrcn"]
LEAKER_ROWS = [["mslk", "mrck"], ["lkbuf", "lkfeed", "mhlk"]]
CAPACITORS = ["cref", "cstop", "crc", "chl"]


def part_of(name):
    if name == "delta":
        return delta_part, "hbt"
    device = SIZES[name]["device"].lower()
    if device.startswith("sg13_hv"):
        return device_mos(name), "mos"
    if device == "rppd":
        return resistor(name), "res"
    return hbt(name)[0], "hbt"


bottom_parts = []
previous = None
for name in BOTTOM_ROW:
    part, kind = part_of(name)
    gap = MOS_GAP if kind == previous == "mos" else STRIPE_GAP + 0.5 if kind == previous == "res" else KIND_GAP
    bottom_parts.append((part, 0 if previous is None else gap, kind))
    previous = kind

# channel: one Metal3 track a net, gnd lowest and vcc highest
nets = set()
for size in SIZES.values():
    device = size["device"].lower()
    nets.update(size["nodes"][:2 if device in ("rppd", "cap_cmim") else 3])
# the mode and start-up logic swings rail to rail, so its tracks keep to the gnd side, away from the
# mirror gates beside vcc: 40 fF from lp_buf to ptat_gate kicked every output at each mode change
LOGIC = ["lp", "hl", "lp_buf", "rc_on", "rc_off", "hl_sink", "rf_low", "rf_up", "sensed", "kick", "running", "stopped"]
GATES = ["sink_gate", "vbe_gate", "ref_gate", "ptat_gate"]
# low-impedance emitter nets sit next to the logic, between it and the outputs
BOUNDARY = ["hl_n", "rep_e1", "rep_e3", "sense_e"]
logic = [net for net in LOGIC + BOUNDARY if net in nets]
gates = [net for net in GATES if net in nets]
nets = ["gnd"] + logic + sorted(nets - {"gnd", "vcc", *logic, *gates}) + gates + ["vcc"]
row_top = max(part.height for part, gap, kind in bottom_parts)
# a substrate tie runs along the top of the bottom row as well as below it, since the active of the
# tallest nmos ends 21.9 um above the lower tie, over the 20 um of the latch-up rule LU.b
upper_tie = row_top + 0.25
channel_bottom = row_top + 1.5
track_y = {}
y = channel_bottom
for net in nets:
    half = RAIL_TRACK / 2 if net in ("gnd", "vcc") else TRACK / 2
    track_y[net] = y + half
    y += 2 * half + PITCH - TRACK
channel_top = y

# every pin as (net, x, y, metal, lane metal)
pins = []


def add(found, lane):
    pins.extend((net, px, py, n, lane) for net, px, py, n in found)


def span(net, py):
    return min(py, track_y[net]), max(py, track_y[net])


# a part whose lanes run on Metal4 moves right until each of its pins keeps off the Metal4 lanes
# already taken where the two lanes would overlap
def clear(part, x, reach):
    while True:
        blocked = False
        for offset, net in zip(part.offsets, part.nets):
            low, high = span(net, reach)
            for other, px, py, n, lane in pins:
                other_low, other_high = span(other, py)
                if lane == 4 and other != net and abs(px - x - offset) < LANE + SPACE + 0.1 \
                        and low < other_high + 0.3 and other_low < high + 0.3:
                    blocked = True
        if not blocked:
            return x
        x += 0.25


LEFT = 4.0
x = LEFT
groups = []
for part, gap, kind in bottom_parts:
    x += gap
    add(part.draw(x, 0.0 if kind != "hbt" else 0.3), 4)
    groups.append((kind, x, x + part.width, part.height))
    x += part.width

# leakers along the foot of the cell, facing up, each with a substrate tie below its row
LEAKER_PITCH = 8.0
leaker_runs = []
for index, row in enumerate(LEAKER_ROWS):
    base = -8.0 - index * LEAKER_PITCH
    x = LEFT + 1.0
    for name in row:
        part = device_mos(name)
        x = clear(part, x, base)
        add(part.draw(x, base), 4)
        x += part.width + 2.0
    leaker_runs.append((base, x - 2.0))

# pmos rows
near_line = channel_top + 1.0 + max(part.height for part in near_parts)
x = LEFT
for part in near_parts:
    add(part.draw(x, near_line), 2)
    x += part.width + MOS_GAP
near_right = x - MOS_GAP
well_y = near_line + 2.0
far_line = well_y + 2.0 + max(part.height for part in far_parts)

# capacitors over the pmos rows, at the right end of the near row
x = near_right - sum(capacitor(name).width + 2.0 for name in CAPACITORS)
capacitor_bottom = channel_top + 4.5
for name in CAPACITORS:
    part = capacitor(name)
    x = clear(part, x, far_line)
    add(part.draw(x, capacitor_bottom), 4)
    x += part.width + 2.0

x = LEFT
for part in far_parts:
    x = clear(part, x, far_line)
    add(part.draw(x, far_line), 4)
    x += part.width + MOS_GAP
far_right = x - MOS_GAP
RIGHT = max(near_right, far_right, x, groups[-1][2], *(end for base, end in leaker_runs)) + 1.0

# thick oxide over each run of hv mos
runs = []
for kind, left, right, height in groups:
    if kind == "mos" and runs and runs[-1][2] == "open":
        runs[-1][1] = right
        runs[-1][3] = max(runs[-1][3], height)
    else:
        runs.append([left, right, "open" if kind == "mos" else "shut", height])
for left, right, state, height in runs:
    if state == "open":
        box(THICK_OXIDE, left + 0.18, -1.2, right - 0.13, height - 1.18)
for base, end in leaker_runs:
    box(THICK_OXIDE, LEFT + 1.18, base - 1.2, end - 0.13, base + 1.02)
for line, parts, right in ((near_line, near_parts, near_right), (far_line, far_parts, far_right)):
    box(THICK_OXIDE, LEFT + 0.18, line - max(part.height for part in parts) + 1.18, right - 0.13, line + 1.2)

# substrate and well ties, each taken to its rail at the left edge
TIE_X = LEFT - 2.0
ntap = variant("ntap1", {"w": "1u", "l": microns(round(RIGHT - LEFT + 2.6, 2))})
instance(ntap, db.DTrans(db.DTrans.R90, db.DVector(RIGHT, well_y)))
box(NWELL, LEFT - 3.0, near_line - max(part.height for part in near_parts) + 1.0, RIGHT + 0.5, far_line + 1.3)
pins.append(("vcc", TIE_X, well_y + 0.5, 1, 2))
for tie_y in [-2.9, upper_tie] + [base - 2.9 for base, end in leaker_runs]:
    instance(variant("ptap1", {"w": microns(round(RIGHT - LEFT + 2.6, 2)), "l": "1u"}), db.DTrans(db.DVector(LEFT - 2.6, tie_y)))
    pins.append(("gnd", TIE_X, tie_y + 0.5, 1, 4))

# lanes
# two lanes of one net that overlap share the first one's track via, since two cuts would merge
lanes = []
track_vias = []
for net, px, py, n, lane in pins:
    stack(px, py, n, lane)
    ty = track_y[net]
    metal(lane, px - LANE / 2, min(py, ty) - 0.15, px + LANE / 2, max(py, ty) + 0.15)
    if not any(other == (lane, net) and abs(px - ox) < 0.45 for other, ox in track_vias):
        track_via(lane if lane == 2 else 3, px, ty)
        track_vias.append(((lane, net), px))
    lanes.append((lane, net, px, min(py, ty), max(py, ty)))

clashes = []
for index, (layer, net, px, low, high) in enumerate(lanes):
    for other_layer, other_net, ox, other_low, other_high in lanes[index + 1:]:
        if layer == other_layer and net != other_net and abs(px - ox) < LANE + SPACE + 0.05 \
                and low < other_high + 0.3 and other_low < high + 0.3:
            clashes.append(f"Metal{layer} {net} at x {px:.2f} meets {other_net} at x {ox:.2f}")
if clashes:
    sys.exit("\n".join(clashes))

for net in nets:
    xs = [px for layer, other, px, low, high in lanes if other == net]
    half = RAIL_TRACK / 2 if net in ("gnd", "vcc") else TRACK / 2
    metal(3, min(xs) - 0.3, track_y[net] - half, max(xs) + 0.3, track_y[net] + half)

# ports
for port in ("lp", "vb_cb", "vb_fb", "ref_o", "ref_i", "vlo", "vcas", "vtail", "vbal", "vbuf", "hl_n", "vcc", "gnd"):
    xs = [px for layer, other, px, low, high in lanes if other == port]
    label(3, port, min(xs), track_y[port])

save()
