import os
import sys

import pya

HEIGHT = 800  # pixels
MARGIN = 0.05  # of the cell height, on every side


def fail(message):
    print(f"png: {message}", file=sys.stderr)
    sys.exit(1)


# INPUTS
# gds and png are set on the command line with -rd.
try:
    source = gds
    target = png
except NameError:
    fail("give -rd gds=FILE -rd png=FILE")

kit = os.environ.get("PDK_ROOT")
if not kit:
    fail("PDK_ROOT is not set")
properties = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    fail(f"no layer properties at {properties}")
if not os.path.isfile(source):
    fail(f"no layout at {source}")

# VIEW
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "2")
index = view.load_layout(source, True)
view.load_layer_props(properties, True)
view.max_hier()

top = view.cellview(index).layout().top_cells()
if len(top) != 1:
    fail(f"{source} has {len(top)} top cells, expected one")
box = top[0].dbbox()
if box.empty() or box.height() <= 0:
    fail(f"{source} is empty")

# IMAGE
margin = MARGIN * box.height()
frame = box.enlarged(margin, margin)
width = max(1, round(HEIGHT * frame.width() / frame.height()))
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.zoom_box(frame)
view.save_image_with_options(target, width, HEIGHT, 0, 1, 0, frame, False)
print(f"png: {target} ({width} x {HEIGHT})")
