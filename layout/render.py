# Generates doc/therm_core_layout.png from the therm_core GDS

import os
import sys

import klayout.lay as lay

GDS = "build/layout/therm_core.gds"
PNG = "doc/therm_core_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/18", "64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "86/20"}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Show wells, diffusion, poly, resistors and the routing layers only
for layer in view.each_layer():
    layer.visible = layer.source.split("@")[0] in SHOWN
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# Keep the layout's aspect ratio, 1200 pixels high
box = view.cellview(0).layout().top_cell().dbbox()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, round(1200 * box.width() / box.height()), 1200)
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
