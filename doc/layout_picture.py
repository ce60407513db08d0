# Renders build/layout/blh.gds into doc/blh_layout.png with KLayout: klayout -zz -r doc/layout_picture.py

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Marker and text layers only clutter the picture.
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (128, 0), (32, 0), (129, 0)}

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build/layout/blh.gds"), True)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc/blh_layout.png"), 800, 660)
