# ============================================================================
# picture.py  --  PNG of the drawn core, run by klayout -zz
# ============================================================================

import os

import pya

WIDTH, HEIGHT = 1400, 700
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# device and routing layers only
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
