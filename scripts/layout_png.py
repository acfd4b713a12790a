import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()

# kit colours where the kit has a layer properties file
properties = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
try:
    view.load_layer_props(properties)
except Exception:
    pass

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
