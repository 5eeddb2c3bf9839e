# nrcore layout snapshot

import os
import pya

gds = "build/layout/nrcore.gds"
png = "doc/nrcore_layout.png"

# Open the layout with the PDK's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the implants and markers that only cover the drawing
for layer in view.each_layer():
    if layer.source_layer in (93, 94, 125, 81):
        layer.visible = False

# Write a small PNG
print(f"snapshot: writing {png}")
view.save_image(png, 560, 1000)
