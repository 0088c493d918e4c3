"""Datasheet plot of the integrator core layout"""

import os

import pya

GDS = globals().get("gds") or "build/gds/lakro_intcore.gds"
PNG = globals().get("png") or "doc/intcore_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Hide the cut layers, which only blur the picture at this scale
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}

print(f"plot_layout: reading {GDS}")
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
view.save_image_with_options(PNG, 1400, 500, 0, 0, 0, pya.DBox(), False)
print(f"plot_layout: wrote {PNG} ({os.path.getsize(PNG)} bytes)")
