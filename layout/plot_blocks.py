import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if len(sys.argv) < 3:
    sys.exit("usage: plot_blocks.py OUTPUT.png BLOCK.gds [BLOCK.gds ...]")
OUTPUT = sys.argv[1]
SOURCES = sys.argv[2:]
WIDTH = 1200 if len(SOURCES) > 1 else 900
GAP = 20.0

# the MIM via array and the kit's device names hide everything under them
HIDDEN = {(129, 0), (63, 0)}

# blocks in a row, in the order given, bottoms aligned
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("blocks")
x = 0.0
for source in SOURCES:
    block = db.Layout()
    block.read(source)
    cell = block.top_cell()
    copy = combined.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

staged = os.path.join("build", "layout", "blocks_plot.gds")
os.makedirs(os.path.dirname(staged), exist_ok=True)
combined.write(staged)

view = lay.LayoutView()
view.load_layout(staged)
view.load_layer_props(KIT)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        hidden = node.dup()
        hidden.visible = False
        view.set_layer_properties(layers, hidden)
    layers.next()

box = top.dbbox().enlarged(2.0, 2.0)
view.save_image_with_options(OUTPUT, WIDTH, round(WIDTH * box.height() / box.width()), 0, 0, 0, box, False)
