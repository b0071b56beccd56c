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

# Size the picture to the core's outline, small enough to commit
box = view.active_cellview().layout().top_cell().dbbox()
height = 1000
width = round(height * box.width() / box.height())
print(f"plot: writing {png}, {width} x {height} pixels for {box.width():.1f} x {box.height():.1f} um")
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"plot: {os.path.getsize(png) // 1024} kB")
