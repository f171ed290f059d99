# ----------------------------------------------------------------------------
# render.py  layout plot of the drawn core
# ----------------------------------------------------------------------------

import os
import sys

import pya


def fail(message):
    # KLayout swallows SystemExit and returns 0, so the exit is forced
    print(message, file=sys.stderr, flush=True)
    os._exit(1)


ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "core.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 700, 880

if not os.path.isfile(GDS):
    fail(f"render.py: {GDS} not found, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                    ("text-visible", "true"), ("inst-visible", "false"),
                    ("default-text-size", "6")):
    view.set_config(name, value)

# the kit cells' own texts and marker layers are hidden, the port labels stay
HIDDEN = (40, 51, 52, 63)
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer in HIDDEN:
        layers.current().visible = False
    layers.next()

bbox = view.cellview(0).cell.dbbox()
view.zoom_box(bbox.enlarged(bbox.width() * 0.06, bbox.height() * 0.03))
view.save_image(PNG, WIDTH, HEIGHT)
print(f"render.py: wrote {PNG}")
