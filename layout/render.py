"""PNG of one or more GDS files side by side for the documents. Usage: render.py OUT.png IN.gds [IN.gds ...]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

target, sources = sys.argv[1], sys.argv[2:]
WIDTH = 900
GAP = 6.0

# each file's top cell placed left to right, bottoms aligned, under one new top cell
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("leaves")
names = layout.layer(255, 0)
x = 0.0
for source in sources:
    part = db.Layout()
    part.read(source)
    leaf = layout.create_cell(part.top_cell().name)
    leaf.copy_tree(part.top_cell())
    box = leaf.dbbox()
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    top.shapes(names).insert(db.DText(leaf.name, db.DTrans(x, -8.0), 3.0, 0))
    x += box.width() + GAP
box = top.dbbox()

# title above the drawing
height = max(box.height(), box.width() / 3) * 0.035
title = "generated from the GDS by layout/render.py"
top.shapes(names).insert(db.DText(title, db.DTrans(box.left, box.top + height * 0.6), height, 0))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "2")
view.show_layout(layout, True)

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
view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + height * 2.2).enlarged(box.width() * 0.02, box.height() * 0.06))
ratio = (box.top + height * 2.2 - box.bottom) * 1.12 / (box.width() * 1.04)
view.save_image(target, WIDTH, int(WIDTH * ratio))
