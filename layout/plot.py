# ------------------------------------------------------------------------------
# plot.py -- picture of the drawn tile for the datasheet
# ------------------------------------------------------------------------------
# Run by make tile-plot as klayout -zz -r layout/plot.py from the project's root.

import os
import sys

import pya

root    = os.getcwd()
kit     = os.environ.get("PDK_ROOT", "/opt/pdk")
gds     = os.path.join(root, "build", "layout", "tile.gds")
colours = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
picture = os.path.join(root, "doc", "tile_layout.png")

# ------------------------------------------------------------------------------
# Drawn layers only
# ------------------------------------------------------------------------------
# Wells, diffusion, poly, contacts and metal 1 to 5 in GDS layer/datatype;
# the implant and marker layers that Magic writes would hide the devices.

shown = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20),
    (71, 44), (72, 20),
}

for path in (gds, colours):
    if not os.path.isfile(path):
        sys.exit(f"plot: missing {path}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cell  = view.cellview(0).layout().top_cell()
frame = cell.dbbox().enlarged(1.0, 1.0)
width = 1600
view.save_image_with_options(picture, width, round(width * frame.height() / frame.width()),
                             1, 1, 2.0, frame, False)
print(f"plot: wrote {picture}")
