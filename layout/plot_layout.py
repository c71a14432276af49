import os
import sys

import pya

# run as: klayout -zz -r layout/plot_layout.py -rd gds=A.gds[,B.gds...] -rd png=PNG [-rd width=PIXELS]
# several layouts are placed left to right, bottoms aligned, in the order given
gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "900"))
if not gds or not png:
    print("plot_layout: give -rd gds=... and -rd png=...", file=sys.stderr)
    sys.exit(2)

tech = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
if not os.path.isfile(tech):
    print("plot_layout: no layer properties at %s, set KLAYOUT_PATH" % tech, file=sys.stderr)
    sys.exit(2)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0
for path in gds.split(","):
    if not os.path.isfile(path):
        print("plot_layout: no layout at %s" % path, file=sys.stderr)
        sys.exit(2)
    block = pya.Layout()
    block.read(path)
    tops = block.top_cells()
    if len(tops) != 1:
        print("plot_layout: %s has %d top cells" % (path, len(tops)), file=sys.stderr)
        sys.exit(2)
    cell = layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    print("plot_layout: %s at x = %.1f um, %.1f by %.1f um" % (tops[0].name, x * layout.dbu,
          box.width() * layout.dbu, box.height() * layout.dbu))
    x += box.width() + int(10 / layout.dbu)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = top.bbox()
height = int(width * box.height() / max(box.width(), 1))
view.save_image(png, width, height)
print("plot_layout: wrote %s (%d x %d)" % (png, width, height))
