import os
import sys

import klayout.lay as lay

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
colours = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kunra_input.gds"
image = sys.argv[2] if len(sys.argv) > 2 else "doc/kunra_input_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()

# marker, implant and pin layers only clutter the picture at this scale
for layer in view.each_layer():
    if layer.source_layer in (44, 51, 63, 14, 32) or layer.source_datatype in (2, 25):
        layer.visible = False

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = 900
width = int(height * box.width() / box.height()) + 1
view.save_image_with_options(image, width, height, 0, 0, 0, box, False)
print(f"{image}: {width} x {height} px, {os.path.getsize(image) // 1024} kB")
