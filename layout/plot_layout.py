import os
import sys

import pya

# metal1 drawing, which the kit's layer properties show in a solid colour
CAPTION = (8, 0)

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
cells = []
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
    cells.append(cell)

# name and area under each block, drawn as shapes because the picture hides text; a block
# narrower than its caption gets the caption's width
size = max(cell.bbox().height() for cell in cells) * layout.dbu / 14.0
generator = pya.TextGenerator.default_generator()
caption_layer = layout.layer(*CAPTION)
gap = int(max(10, size) / layout.dbu)
x = 0
for cell in cells:
    box = cell.bbox()
    width_um = box.width() * layout.dbu
    height_um = box.height() * layout.dbu
    lines = [generator.text(text, layout.dbu, size) for text in
             (cell.name, "%.0f um2" % (width_um * height_um))]
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    for line, glyphs in enumerate(lines):
        shift = pya.Trans(x, int(-(line + 1.4) * 1.3 * size / layout.dbu))
        top.shapes(caption_layer).insert(glyphs.transformed(shift))
    print("plot_layout: %s at x = %.1f um, %.1f by %.1f um" % (cell.name, x * layout.dbu,
          width_um, height_um))
    x += max([box.width()] + [glyphs.bbox().width() for glyphs in lines]) + gap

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
