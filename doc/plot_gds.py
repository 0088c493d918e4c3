"""Layout pictures for the documents"""

import os

import pya

# Run as: klayout -zz -r doc/plot_gds.py -rd gds=FILE -rd png=FILE -rd size=WxH [-rd cells=hide]
GDS = globals()["gds"]
PNG = globals()["png"]
WIDTH, HEIGHT = (int(side) for side in globals().get("size", "800x800").split("x"))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Hide the cut layers, which only blur the picture at this scale
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}

# For a routed block, hide the standard cells' own diffusion and implants too
if globals().get("cells") == "hide":
    HIDDEN |= {(65, 20), (64, 20), (93, 44), (94, 20), (95, 20), (81, 4), (235, 4)}

print(f"plot_gds: reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"plot_gds: wrote {PNG} ({os.path.getsize(PNG)} bytes)")
