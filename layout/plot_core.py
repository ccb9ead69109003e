import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_core_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# the MIM via array and the kit's device names hide everything under them
HIDDEN = {(129, 0), (63, 0)}

view = lay.LayoutView()
view.load_layout(SOURCE)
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

view.zoom_fit()
box = view.box()
view.save_image(OUTPUT, WIDTH, round(WIDTH * box.height() / box.width()))
