import os
import re
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
# the kit pcells, registered as library SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")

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

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
FLIPS = {"": db.DTrans.R0, "x": db.DTrans.M90, "y": db.DTrans.M0, "xy": db.DTrans.R180}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# instance name without its x, device, nodes, and w and l in um with nx and ng, from the subcircuit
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
            plain = [word for word in words[1:] if "=" not in word]
            size = {"device": plain[-1], "nodes": plain[:-1]}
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


# the block being drawn
layout = db.Layout()
layout.dbu = 0.001
SIZES = {}
FINGERS = {}
SEGMENTS = {}


# fingers and segments split a resistor into parallel or series stripes by name. a small pad grows
# sideways only when it is wider than tall by more than upright_margin. at 0 a square pad grows
# whichever way the rounding of its sides leans, so a new margin moves pads in blocks already drawn
def begin(name, fingers=(), segments=(), upright_margin=0.0):
    global top, UPRIGHT_MARGIN
    SIZES.update(read_sizes(os.path.join(CELLS, f"{name}.sp"), name))
    FINGERS.update(fingers)
    SEGMENTS.update(segments)
    UPRIGHT_MARGIN = upright_margin
    top = layout.create_cell(name)


def save():
    output = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{top.name}.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(output, options)


# shapes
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
        if x2 - x1 > y2 - y1 + UPRIGHT_MARGIN:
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


# hbts
def npn(name):
    cell = variant("npn13G2", {"Nx": SIZES[name]["nx"]})
    emitter = shapes(cell, METAL[2])[0]
    base, collector = shapes(cell, METAL1_PIN)
    return cell, emitter, base, collector


# outline of an npn13G2 around its emitter centre, as placed with a flip
def outline(name, flip=""):
    cell, emitter, base, collector = npn(name)
    return db.DTrans(FLIPS[flip]) * cell.dbbox().moved(-emitter.center().x, 0)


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


# resistors
def stripe_width(name):
    return SIZES[name]["w"] / FINGERS.get(name, 1)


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


def mos_cell(name, width=None, fingers=None):
    size = SIZES[name]
    kind = "pmosHV" if "pmos" in size["device"] else "nmosHV"
    return variant(kind, {"w": microns(width or size["w"]), "l": microns(size["l"]), "ng": str(fingers or size["ng"])})
