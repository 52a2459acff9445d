# Word-line bank picture

import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("WL_BANK_GDS", "build/gds/wl_bank.gds")
PNG = os.environ.get("WL_BANK_PNG", "doc/wl_bank_layout.png")
KIT = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# layers drawn, from the bottom up; the capacitor and Metal5 only as outlines, so the bank shows
FILLED = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (128, 0)}
OUTLINED = {(67, 0), (36, 0), (126, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(KIT)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# keep the layers that tell the structure apart
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in FILLED or key in OUTLINED
    if key in OUTLINED:
        node.dither_pattern = 1
        node.width = 2
    view.set_layer_properties(properties, node)
    properties.next()

view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image_with_options(PNG, 900, 860, 0, 0, 0, db.DBox(), False)
print(f"plot.py: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
