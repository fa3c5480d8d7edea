# Layout picture

import os
import sys

import pya

# Read the job from the environment
# klayout -zz -r passes no arguments to the script, so the Makefile sets these.
gds = os.environ.get("LAYOUT_GDS")
png = os.environ.get("LAYOUT_PNG")
pdk_root = os.environ.get("PDK_ROOT")
if not gds or not png or not pdk_root:
    sys.exit("layout_png: LAYOUT_GDS, LAYOUT_PNG and PDK_ROOT must be set")
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout at {gds}")
layer_file = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layer_file):
    sys.exit(f"layout_png: no layer properties at {layer_file}")

# Load the layout with the kit's colours
print(f"layout_png: reading {gds}", file=sys.stderr, flush=True)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Hide the layers that cover the devices
# Implants and markers hide the drawing under a solid fill.
hidden = {"nsdm", "psdm", "hvtp", "lvtn", "areaid", "npc", "nsm", "capm", "cfom", "cp1m"}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    name = properties.name.lower()
    if any(word in name for word in hidden):
        properties.visible = False
        view.set_layer_properties(iterator, properties)
    iterator.next()

# Write a small picture
cell = view.active_cellview().cell
box = cell.dbbox()
width = 900
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height}, cell {box.width():.1f} x {box.height():.1f} um)",
      file=sys.stderr, flush=True)
