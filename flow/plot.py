import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 540  # pixels
TITLE_LAYER = (255, 0)  # scratch layer for the title, in no layer map of the kit

if len(sys.argv) != 3:
    sys.exit("usage: plot.py 6_final.gds PICTURE.png")
gds, png = sys.argv[1:]
if not os.environ.get("FLOW_HOME"):
    sys.exit("plot.py: FLOW_HOME is not set; the layer colours come from the platform's .lyp")
colours = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
die = top.dbbox()

# TITLE
# Drawn as polygons above the die, since the picture is rendered without a canvas to write on
title = f"{top.name} routed, IHP SG13G2, {die.width():.0f} x {die.height():.0f} um die"
glyphs = db.TextGenerator.default_generator().text(title, layout.dbu)
scale = 0.9 * die.width() / (glyphs.bbox().width() * layout.dbu)
glyphs = db.TextGenerator.default_generator().text(title, layout.dbu, scale)
place = db.DVector(die.left + 0.05 * die.width(), die.top + 0.04 * die.height())
glyphs.move(db.Vector(int(place.x / layout.dbu), int(place.y / layout.dbu)) - glyphs.bbox().p1)
top.shapes(layout.layer(*TITLE_LAYER)).insert(glyphs)

# VIEW
view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(colours)
title_node = lay.LayerPropertiesNode()
title_node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
title_node.fill_color = title_node.frame_color = 0x000000
title_node.dither_pattern = 0
view.insert_layer(view.end_layers(), title_node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

bounds = top.dbbox()
height = round(WIDTH * bounds.height() / bounds.width())
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image_with_options(png, WIDTH, height, 1, 1, 0, db.DBox(), False)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
