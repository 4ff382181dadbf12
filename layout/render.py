# Layout picture of one cell

import os
import sys

import pya

MAIN_LAYERS = ["Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
               "TopMetal1", "TopMetal2"]
WIDTH = 900
USAGE = "klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG -rd cell=CELL [-rd width=900]"


def fail(message):
    print(f"render: {message}", file=sys.stderr)
    sys.exit(1)


# Read the arguments
arguments = {name: globals().get(name) for name in ("gds", "png", "cell")}
missing = [name for name, value in arguments.items() if not value]
if missing:
    fail(f"no {', '.join(missing)} given; run {USAGE}")
width = int(globals().get("width") or WIDTH)
pdk = os.environ.get("PDK_ROOT")
if not pdk:
    fail("PDK_ROOT is not set")
properties = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")

# Load the layout and find the cell
view = pya.LayoutView()
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
top = layout.cell(cell)
if top is None:
    fail(f"{gds}: no cell {cell}")
if top.bbox().empty():
    fail(f"{gds}: cell {cell} is empty")
view.select_cell(top.cell_index(), index)

# Show only the drawing of the main layers
view.load_layer_props(properties)
shown = []
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    name = node.name.split(".")[0]
    visible = node.name.endswith(".drawing") and name in MAIN_LAYERS
    node.visible = visible
    if visible and node.layer_index() >= 0 and not top.bbox(node.layer_index()).empty():
        shown.append(name)
    layer.next()
if not shown:
    fail(f"{gds}: cell {cell} has none of the layers {', '.join(MAIN_LAYERS)}")

# Draw the whole hierarchy and write the picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"render: {cell} from {gds} to {png}, {width} x {height} pixels, layers {', '.join(shown)}")
