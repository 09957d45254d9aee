# Core layout picture
import sys

import klayout.lay as lay

# Layers shown, with the kit's colours
LYP = sys.argv[3] if len(sys.argv) > 3 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1], True)
if LYP:
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 1000)
