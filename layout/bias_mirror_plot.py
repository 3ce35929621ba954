# ==============================================================================
# bias_mirror_plot.py   PNG of the mirror layout
# ==============================================================================
# klayout -zz -n sg13g2 -r layout/bias_mirror_plot.py
#     -rd gds=build/layout/bias_mirror.gds -rd png=doc/plots/bias_mirror.png

import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
