import os
import sys

import pya

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: the kit's layers and cells are read from $PDK_ROOT/ihp-sg13g2")
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

PICTURES = [  # layout, picture, width and height in pixels
    ("build/layout/ring_vco.gds", "plots/ring_vco_layout.png", 900, 1300),
    ("build/layout/cml_divider.gds", "plots/cml_divider_layout.png", 900, 740),
]

# Hide the marker and text layers so that the drawing shows devices and wires only
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (111, 0), (128, 0), (189, 4)}

for gds, png, width, height in PICTURES:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # LAYERS
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(iterator, node)
        iterator.next()

    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 1, 1, 0, pya.DBox(), False)
    print("wrote", png, os.path.getsize(png), "bytes", file=sys.stderr)
