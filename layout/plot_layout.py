import os
import sys

import pya

# run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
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

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.bbox()
height = int(width * box.height() / max(box.width(), 1))
view.save_image(png, width, height)
print("plot_layout: wrote %s (%d x %d)" % (png, width, height))
