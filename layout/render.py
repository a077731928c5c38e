"""PNG of a GDS for the documents. Usage: render.py IN.gds OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
WIDTH = 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "2")
slot = view.load_layout(source, True)
layout = view.cellview(slot).layout()
cell = view.cellview(slot).cell
box = cell.dbbox()

# title above the drawing, as a text on a spare layer
title = layout.layer(255, 0)
height = box.height() * 0.035
cell.shapes(title).insert(db.DText(f"{cell.name}: generated from the GDS by layout/render.py",
                                   db.DTrans(box.left, box.top + height * 0.6), height, 0))

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.add_missing_layers()

# labels and markers would bury the devices at this scale
hidden = {(64, 5), (65, 5), (66, 5), (81, 4), (235, 4), (95, 20), (86, 20), (93, 44), (94, 20), (125, 44), (64, 20)}
shown = {(67, 5), (68, 5), (69, 5), (70, 5), (255, 0)}
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    if key in hidden:
        layer.visible = False
    if key in shown:
        layer.visible = True
        layer.fill_color = layer.frame_color = 0x000000
view.max_hier()
view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + height * 2.2).enlarged(box.width() * 0.02, box.height() * 0.02))
ratio = (box.top + height * 2.2 - box.bottom) / box.width()
view.save_image(target, WIDTH, int(WIDTH * ratio))
