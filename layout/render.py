# Layout picture

import os
import struct
import zlib

import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
width, height = (int(value) for value in os.environ.get("SIZE", "900x1000").split("x"))
note = os.environ.get("NOTE", "")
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
view.save_image(png, width, height)

# Name the generator in a text chunk ahead of the end chunk
if note:
    with open(png, "rb") as file:
        data = file.read()
    text = b"Software\0" + note.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = data.rindex(b"IEND") - 4
    with open(png, "wb") as file:
        file.write(data[:end] + chunk + data[end:])
print(f"wrote {png}")
