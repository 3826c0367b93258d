import os
import sys

import pya

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: the kit's layers and cells are read from $PDK_ROOT/ihp-sg13g2")
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
GDS = "build/layout/ring_vco.gds"
PNG = "plots/ring_vco_layout.png"

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# LAYERS
# Hide the marker and text layers so that the drawing shows devices and wires only
hidden = {(63, 0), (51, 0), (52, 0), (26, 0), (111, 0), (128, 0), (189, 4)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, 900, 1300, 1, 1, 0, pya.DBox(), False)
print("wrote", PNG, os.path.getsize(PNG), "bytes", file=sys.stderr)
