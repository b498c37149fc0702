# usage: klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png (make doc/core_layout.png)
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"), True)
view.add_missing_layers()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0), (128, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 420, 1500)
