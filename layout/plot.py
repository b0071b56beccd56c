# Generates doc/chop_core_layout.png from build/layout/chop_core.gds; run by make layout-png
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "chop_core.gds")
png = os.path.join(root, "doc", "chop_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"plot: {gds} is missing, run make layout first")

# Draw the flat cell with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Keep the picture small enough to commit
print(f"plot: writing {png}")
view.save_image_with_options(png, 1400, 930, 0, 0, 0, db.DBox(), False)
print(f"plot: {os.path.getsize(png) // 1024} kB")
