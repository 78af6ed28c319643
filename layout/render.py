# Layout pictures for the documents

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/18", "64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "86/20",
         "89/44"}
HEIGHT = 1200


def render(gds, png):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Show wells, diffusion, poly, resistors, MIM and the routing layers only
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    # Keep the layout's aspect ratio, HEIGHT pixels high
    box = view.cellview(0).layout().top_cell().dbbox()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, round(HEIGHT * box.width() / box.height()), HEIGHT)
    print(f"wrote {png} from {gds}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    render(*sys.argv[1:])
