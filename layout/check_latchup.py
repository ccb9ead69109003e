"""Substrate tie reach of the drawn blocks, part by part (LU.b).

The kit's design rules (7.2, LU.b) ask that every part of N+Activ outside an NWell lie within
20 um of a pSD substrate tie. The kit's KLayout deck, which the sign-off's drc runs, implements it
as N+Activ shapes that no tie grown by 20 um touches at all, so a long device whose far end lies
more than 20 um from every tie passes it. This check takes each part. (LU.a, the NWell ties, is
judged part by part in the kit's other deck, which the sign-off also runs.)

Each tie is grown by a 64-sided polygon inside a 20 um circle, so a part found within reach is
within 20 um. Layers and derived regions follow the kit deck's general derivations. Usage:
check_latchup.py BLOCK.gds [BLOCK.gds ...]; it prints each part out of reach and exits 1 on any,
and fails a block with no N+Activ outside an NWell to judge.
"""
import math
import sys

import klayout.db as db

REACH = 20.0
SIDES = 64
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach(ties, dbu):
    radius = REACH / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(db.Region(polygon).minkowski_sum(disc))
    return grown.merged()


def misses(path):
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    dbu = layout.dbu
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    chip = db.Region(cell.bbox().enlarged(db.Vector(round(2 * REACH / dbu), round(2 * REACH / dbu))))
    pwell = chip - region(layout, cell, PWELL_BLOCK) - nwell
    nact_fet = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ptap = activ & psd & pwell
    if nact_fet.is_empty():
        sys.exit(f"{path}: no N+Activ outside an NWell, so nothing to judge")
    found = []
    for part in (nact_fet - reach(ptap, dbu)).each():
        box = part.bbox()
        found.append((box.center().x * dbu, box.center().y * dbu, box.width() * dbu, box.height() * dbu))
    return cell.name, nact_fet.count(), found


status = 0
if len(sys.argv) < 2:
    sys.exit("usage: check_latchup.py BLOCK.gds [BLOCK.gds ...]")
for path in sys.argv[1:]:
    name, judged, found = misses(path)
    for x, y, width, height in found:
        print(f"{name}: LU.b: a part {width:.3f} by {height:.3f} um at ({x:.3f}, {y:.3f}) lies more than {REACH} um from every substrate tie")
    print(f"{name}: {len(found)} parts out of reach, of {judged} N+Activ shapes outside an NWell")
    status |= bool(found)
sys.exit(status)
