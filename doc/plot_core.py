import os
import tempfile

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0), (49, 0), (50, 0),
         (128, 0), (8, 2), (10, 2)}

# the drawn cells one above another, each enlarged to the width of the widest
layout = pya.Layout()
top = layout.create_cell("core")
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
cells = []
for name in ["threshold_dac", "comparator"]:
    layout.read(f"build/gds/{name}.gds", options)
    cells.append(layout.cell(name))
widest = max(cell.dbbox().width() for cell in cells)
y = 0.0
for cell in cells:
    box = cell.dbbox()
    scale = widest / box.width()
    y -= box.height() * scale
    top.insert(pya.DCellInstArray(cell.cell_index(),
                                  pya.DCplxTrans(scale, 0, False, -box.left * scale, y - box.bottom * scale)))
    y -= 20.0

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
    height = int(1600 * top.dbbox().height() / top.dbbox().width()) + 40
    view.save_image("doc/core.png", 1600, height)
