# Routed layout picture

import os
import struct
import zlib

import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Show the cells' insides with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the picture small, because the routing's stipples compress poorly
view.save_image(png, 640, 640)

# Name the generator in a text chunk ahead of the end chunk
with open(png, "rb") as file:
    data = file.read()
text = b"Software\0KLayout with flow/render.py, make flow-picture"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end = data.rindex(b"IEND") - 4
with open(png, "wb") as file:
    file.write(data[:end] + chunk + data[end:])
print(f"wrote {png}")
