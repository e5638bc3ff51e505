# Draws a PNG of a GDS with the kit's layer colours. Run by KLayout, without a window:
#   klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core.png -rd width=900 -r layout/png.py
import os

import pya

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/core.png")
width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
