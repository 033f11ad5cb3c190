import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
# hide the implant and marker layers, which cover the devices in flat colour
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 95, 81, 125, 235) or layer.source_layer >= 200:
        layer.visible = False
view.save_image_with_options(png, 560, 780, 0, 0, 0, view.box(), True)
