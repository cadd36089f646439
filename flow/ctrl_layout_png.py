# Picture of the routed controller for the docs: KLayout draws the flow's GDS (bash flow/flow.sh)
# with the kit's layer colours, as scripts/layout_png.py does for the drawn analog blocks.
#   klayout -zz -r flow/ctrl_layout_png.py -rd gds=build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds \
#       -rd core=CORE_UM2 -rd png=docs/ctrl_layout.png        (make ctrl-png)
# core: the core area the flow bench printed (core_area_um2). Writes the PNG and prints the die's
# size and area.
import os

import pya

gds, core, png = gds, float(core), png  # noqa: F821 (set by -rd)
cell = "ctrl"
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
view.set_config("text-visible", "false")
box = top.dbbox()
# a ruler under the die that carries its size, its area and the core's
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(box.left, box.bottom - 0.04 * box.height())
ruler.p2 = pya.DPoint(box.right, box.bottom - 0.04 * box.height())
ruler.fmt = (f"ctrl (routed): die {box.width():.1f} x {box.height():.1f} um = "
             f"{box.width() * box.height():.0f} um2, core {core:.0f} um2")
ruler.style = pya.Annotation.StyleArrowBoth
view.insert_annotation(ruler)
view.zoom_box(box.enlarged(0.03 * box.width(), 0.10 * box.height()))
view.save_image(png, 720, 800)
print(f"{cell}: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2 "
      f"(core {core:.0f} um2); wrote {png}")
