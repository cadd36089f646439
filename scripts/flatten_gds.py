# flatten_gds.py: one GDS cell flattened into itself, for extraction.
#   klayout -zz -r scripts/flatten_gds.py -rd gds=IN.gds -rd cell=NAME -rd out=OUT.gds
# Magic builds a device type (an rhigh: poly, its implant, nSD and EXTBlock) from the layers of one
# cell; ra's nSD and EXTBlock are added in the top cell over device cells (layout/ra.tcl), so the
# layout is flattened before Magic reads it, as signoff's own extraction does.
import pya

ly = pya.Layout()
ly.read(gds)  # noqa: F821 (set by -rd)
top = ly.cell(cell)  # noqa: F821
if top is None:
    raise SystemExit(f"cell {cell} not in {gds}")  # noqa: F821
top.flatten(-1, True)
for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
    c.delete()
ly.write(out)  # noqa: F821
