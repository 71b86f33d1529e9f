# Layout picture

import os
import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Show every level of the hierarchy with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small picture with the whole cell in view
view.save_image(png, 900, 1000)
print(f"wrote {png}")
