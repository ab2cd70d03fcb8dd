# VDTA layout picture

import os
import sys

import klayout.lay as lay

TOP_CELL = "vdta"
WIDTH = 1600
MARGIN = 0.03

# Hide implants, threshold ids, labels and pins
HIDDEN_LAYERS = {(93, 44), (94, 20), (95, 20), (125, 44)}
HIDDEN_DATATYPES = {5, 16}


def fail(message):
    print(f"vdta_layout: {message}", file=sys.stderr)
    sys.exit(1)


# Resolve input and output paths
gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vdta.gds"
png_path = sys.argv[2] if len(sys.argv) > 2 else "doc/vdta_layout.png"
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
lyp_path = os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Check the inputs exist
if not os.path.isfile(gds_path):
    fail(f"GDS not found: {gds_path}")
if not os.path.isfile(lyp_path):
    fail(f"layer properties not found: {lyp_path}")

# Load the layout
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cellview_index = view.load_layout(gds_path, True)
layout = view.cellview(cellview_index).layout()
top = layout.cell(TOP_CELL)
if top is None:
    fail(f"top cell {TOP_CELL} not found in {gds_path}")
view.select_cell(top.cell_index(), cellview_index)

# Apply the kit colours
view.load_layer_props(lyp_path)
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    source = (node.source_layer, node.source_datatype)
    if source in HIDDEN_LAYERS or node.source_datatype in HIDDEN_DATATYPES:
        node.visible = False
    layer.next()

# Frame the whole cell
box = top.dbbox()
box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
height = round(WIDTH * box.height() / box.width())
view.max_hier()
view.zoom_box(box)

# Write the picture
# KLayout writes no time into the PNG and ignores the dates that Magic stamps
# into the GDS, so two builds of one layout give the same bytes.
os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
view.save_image(png_path, WIDTH, height)
print(f"vdta_layout: wrote {png_path} ({WIDTH}x{height})")
