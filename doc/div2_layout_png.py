import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/div2.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/div2_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (128, 0), (14, 0)}
CAPTION = "Generated from build/layout/div2.gds by doc/div2_layout_png.py (make layout-png)"

# CAPTION
# The caption is a text on a spare layer below the cell, drawn in a copy of the layout, so that
# the image needs no imaging library.
layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
box = top.dbbox()
caption = layout.layer(235, 0)
top.shapes(caption).insert(db.DText(CAPTION, db.DTrans(box.left, box.bottom - 1.5)))
copy = os.path.splitext(GDS)[0] + "_caption.gds"
layout.write(copy)

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.set_config("text-font", "0")
view.load_layout(copy, True)
view.load_layer_props(LAYER_PROPERTIES)
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    source = (properties.source_layer, properties.source_datatype)
    properties.visible = source in SHOWN
    node.next()
properties = lay.LayerPropertiesNode()
properties.source = "235/0"
properties.frame_color = 0x000000
properties.fill_color = 0x000000
view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_box(db.DBox(box.left - 1, box.bottom - 3, box.right + 1, box.top + 1))
view.save_image(PNG, 760, 860)
os.remove(copy)
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
