# ==============================================================================
# plot_layout.py   PNG of a drawn cell with pin names and scale bar
# ==============================================================================
# klayout -zz -rd gds=FILE.gds -rd png=FILE.png -r plot_layout.py

import math
import os
import pya
import tempfile

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-lazy-rendering", "false")
view.set_config("apply-text-trans", "false")
view.set_config("text-font", "1")

# pin names only: the kit's PCells carry texts of their own
layout = pya.Layout(True)
layout.read(gds)
top = layout.top_cell()
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for layer in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(layer).erase(shape)

with tempfile.TemporaryDirectory() as folder:
    pins = os.path.join(folder, "pins.gds")
    layout.write(pins)
    view.load_layout(pins, True)
view.load_layer_props(technology)
view.max_hier()

# scale bar of 1, 2 or 5 times a power of ten, about a quarter of the cell
bounds = top.dbbox()
span = max(bounds.width(), bounds.height())
view.set_config("default-text-size", "%g" % (span / 80))
decade = 10 ** math.floor(math.log10(span / 4))
length = max(step * decade for step in (1, 2, 5) if step * decade <= span / 4)
bar_y = bounds.bottom - 0.06 * span
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(bounds.left, bar_y)
ruler.p2 = pya.DPoint(bounds.left + length, bar_y)
ruler.fmt = "%g um" % length
ruler.style = pya.Annotation.StyleRuler
ruler.outline = pya.Annotation.OutlineDiag
view.insert_annotation(ruler)

view.zoom_box(pya.DBox(bounds.left - 0.05 * span, bounds.bottom - 0.12 * span,
                       bounds.right + 0.05 * span, bounds.top + 0.05 * span))
view.save_image(png, 800, 800)

print("cell %.2f x %.2f um, %.0f um2, scale bar %g um" % (bounds.width(), bounds.height(), bounds.width() * bounds.height(), length))
