# Writes doc/pps_stages.png from the four stages in build/layout (run with klayout -zz -r)
import os
import pya

GDS_DIR = os.environ.get("LAYOUT_GDS", "build/layout")
PNG = os.environ.get("LAYOUT_PNG", "doc/pps_stages.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
STAGES = ["pps_stage_5m", "pps_stage_8m5", "pps_stage_16m", "pps_stage_30m"]
SPACING = 40.0

# the four stages side by side, bottoms aligned, in one layout
layout = pya.Layout()
row = layout.create_cell("pps_stages")
x = 0.0
for name in STAGES:
    source = pya.Layout()
    source.read(os.path.join(GDS_DIR, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    row.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + SPACING

# drawing layers worth seeing at this scale; cuts and markers only add noise
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0),
         (126, 0), (128, 0), (134, 0)}

view = pya.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(LYP)
view.max_hier()

properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1100, 720)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
