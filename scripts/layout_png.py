# Picture of a drawn block for the docs: KLayout draws the built GDS with the kit's layer colours.
#   klayout -zz -r scripts/layout_png.py -rd gds=build/layout/lf_caps.gds -rd cell=lf_caps -rd png=docs/lf_caps_layout.png
# (make png). It writes the PNG and prints the cell's size and area.
# The routed controller (make ctrl-png) adds -rd core=CORE_UM2, the core area its flow printed: the ruler
# then gives the die and the core, without the cells' texts.
import os

import pya

gds, cell, png = gds, cell, png  # noqa: F821 (set by -rd)
core = float(globals()["core"]) if "core" in globals() else None
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
layout = view.cellview(0).layout()
top = layout.cell(cell)
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if core is None else "false")
view.set_config("default-text-size", "3")
box = top.dbbox()
# a ruler under the cell that carries its size and area
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(box.left, box.bottom - 0.04 * box.height())
ruler.p2 = pya.DPoint(box.right, box.bottom - 0.04 * box.height())
ruler.fmt = f"{cell}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2"
if core is not None:
    ruler.fmt = (f"{cell} (routed): die {box.width():.1f} x {box.height():.1f} um = "
                 f"{box.width() * box.height():.0f} um2, core {core:.0f} um2")
ruler.style = pya.Annotation.StyleArrowBoth
view.insert_annotation(ruler)
if core is None:
    view.zoom_box(box.enlarged(0.03 * box.width(), 0.08 * box.height()))
    view.save_image(png, 600, 840)
else:
    view.zoom_box(box.enlarged(0.03 * box.width(), 0.10 * box.height()))
    view.save_image(png, 720, 800)
print(f"{cell}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2; wrote {png}")
