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
WIDTH, HEIGHT = 800, 820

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

# Outlines of what lies around the core, for the floorplan: the four
# branch inductors at their attach points on the core's edge (86 um
# across: 1.5 turns give 351 pH by the modified Wheeler formula, and the
# 460 and 510 pH spirals fit it with about two turns),
# the driver's place at the north-east corner where the feed ends, and a
# scale bar. They go on a layer of their own in this view only.
INDUCTOR = 86.0
DRIVER = (45.0, 45.0, 215.0, 215.0)
BAR = 50.0
cellview = view.cellview(0)
layout = cellview.layout()
cell = cellview.cell
outline = layout.layer(250, 0)
core_box = cell.dbbox()
edge = core_box.right


def outline_box(x1, y1, x2, y2, text):
    box = pya.DBox(x1, y1, x2, y2)
    for side in (pya.DBox(x1, y1, x2, y1 + 0.8), pya.DBox(x1, y2 - 0.8, x2, y2),
                 pya.DBox(x1, y1, x1 + 0.8, y2), pya.DBox(x2 - 0.8, y1, x2, y2)):
        cell.shapes(outline).insert(side)
    cell.shapes(outline).insert(pya.DText(text, pya.DTrans(box.center().to_v())))


half = INDUCTOR / 2
for number, (x1, y1, x2, y2) in enumerate(((-half, edge, half, edge + INDUCTOR),
                                           (edge, -half, edge + INDUCTOR, half),
                                           (-half, -edge - INDUCTOR, half, -edge),
                                           (-edge - INDUCTOR, -half, -edge, half)), start=1):
    outline_box(x1, y1, x2, y2, f"L{number}")
outline_box(*DRIVER, "driver")
bar_y = -edge - INDUCTOR - 12.0
cell.shapes(outline).insert(pya.DBox(-edge, bar_y, -edge + BAR, bar_y + 2.0))
cell.shapes(outline).insert(pya.DText(f"{BAR:.0f} um", pya.DTrans(pya.DVector(-edge + BAR / 2, bar_y + 8.0))))

properties = pya.LayerPropertiesNode()
properties.source = "250/0"
properties.name = "outlines"
properties.fill_color = 0x000000
properties.frame_color = 0x000000
properties.dither_pattern = 0
properties.width = 1
view.insert_layer(view.end_layers(), properties)

extent = pya.DBox(-edge - INDUCTOR, bar_y - 4.0, max(edge + INDUCTOR, DRIVER[2]),
                  max(edge + INDUCTOR, DRIVER[3]))
view.zoom_box(extent.enlarged(extent.width() * 0.03, extent.height() * 0.03))
view.save_image(PNG, WIDTH, HEIGHT)
print(f"render.py: wrote {PNG}")
