# layout plot
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Render every layer with the kit's colours, from the top cell down to the devices
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Keep the picture small enough to commit, at the layout's own aspect ratio
box = view.active_cellview().layout().top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
width = round(box.width() * scale)
height = round(box.height() * scale)
view.save_image(png, width, height)
print(f"plot_layout: wrote {png} ({os.path.getsize(png) // 1024} kB)")
