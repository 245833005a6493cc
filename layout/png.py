import os
import sys

import pya

source = globals().get("gds")
image = globals().get("png")
width = int(globals().get("width") or 600)
if not source or not image:
    sys.exit("png.py: give -rd gds=LAYOUT.gds -rd png=IMAGE.png")
if not os.path.isfile(source):
    sys.exit(f"png.py: {source} not found")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"png.py: no layer properties at {properties}")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(image, width, height)
print(f"png.py: {image}, {width} x {height} px")
