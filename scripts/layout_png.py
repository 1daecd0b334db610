# Writes doc/pps_stage_16m.png from build/layout/pps_stage_16m.gds (run with klayout -zz -r)
import os
import pya

GDS = os.environ.get("LAYOUT_GDS", "build/layout/pps_stage_16m.gds")
PNG = os.environ.get("LAYOUT_PNG", "doc/pps_stage_16m.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers worth seeing at this scale; cuts and markers only add noise
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0),
         (126, 0), (128, 0), (134, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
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
view.save_image(PNG, 700, 1000)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
