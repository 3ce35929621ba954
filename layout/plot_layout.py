# ==============================================================================
# plot_layout.py   PNG of a drawn cell with the kit's layer colours
# ==============================================================================
# klayout -zz -rd gds=FILE.gds -rd png=FILE.png -r plot_layout.py

import os
import pya

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(technology)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)

bounds = view.active_cellview().cell.dbbox()
print("cell %.2f x %.2f um, %.0f um2" % (bounds.width(), bounds.height(), bounds.width() * bounds.height()))
