import os
import sys

import pya

WIDTH = 800
MAX_BYTES = 300_000


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = globals().get(name)
    if not value:
        fail(f"give -rd {name}=PATH")
    return value


gds, png = setting("gds"), setting("png")
if not os.path.isfile(gds):
    fail(f"can't read {gds}")

view = pya.LayoutView()
view.load_layout(gds, False)
layout = view.active_cellview().layout()
tops = layout.top_cells()
if not tops:
    fail(f"{gds} holds no cell")
name = os.path.splitext(os.path.basename(gds))[0]
named = [cell for cell in tops if cell.name == name]
if not named and len(tops) > 1:
    fail(f"{gds} has {len(tops)} top cells and none is named {name}")
top = (named or tops)[0]
view.active_cellview().cell = top

# the kit's layer colours, and plain ones where the kit's file is missing
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
    colours = properties
else:
    view.add_missing_layers()
    colours = "KLayout's defaults"

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = top.dbbox()
height = max(1, round(WIDTH * box.height() / max(box.width(), 1e-9)))
height = min(height, 2 * WIDTH)
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, height)

size = os.path.getsize(png)
if size > MAX_BYTES:
    fail(f"{png} is {size} bytes, over {MAX_BYTES}")
print(f"layout_png: drew {top.name} from {gds} into {png} ({WIDTH} x {height} px, {size} bytes, colours from {colours})")
