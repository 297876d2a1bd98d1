import glob
import os
import tempfile

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0),
         (128, 0), (8, 2), (10, 2)}

# every drawn cell side by side in one picture
layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for path in sorted(glob.glob("build/gds/*.gds")):
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    for cell in layout.top_cells():
        if cell.cell_index() not in before and cell is not top:
            box = cell.dbbox()
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
            x += box.width() + 10.0

with tempfile.TemporaryDirectory() as folder:
    merged = os.path.join(folder, "core.gds")
    layout.write(merged)
    view = pya.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    height = int(1000 * top.dbbox().height() / top.dbbox().width()) + 40
    view.save_image("doc/core.png", 1000, height)
