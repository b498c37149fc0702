# usage: klayout -zz -r layout/plot.py -rd cells="core tail varactor bank buffer" -rd png=doc/layout.png (make doc/layout.png)
import os

import pya

GAP = 20.0

# every cell side by side, tops aligned, each copied from its own GDS so that their pcell names cannot clash
layout = pya.Layout()
top = layout.create_cell("cells")
x = 0.0
for name in cells.split():
    source = pya.Layout()
    source.read(os.path.join("build", "layout", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.top)))
    x += box.width() + GAP

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"), True)
view.add_missing_layers()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0), (128, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 720)
