# ----------------------------------------------------------------------------
# core.py  drawn core: divider and six detectors
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import pya


def fail(message):
    # KLayout swallows SystemExit and returns 0, so the exit is forced
    print(message, file=sys.stderr, flush=True)
    os._exit(1)


ROOT = os.getcwd()
NETLISTS = os.path.join(ROOT, "build", "xschem")
OUTPUT = os.path.join(ROOT, "build", "layout", "core.gds")
ROUTES = os.path.join(ROOT, "build", "layout", "routes.txt")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via name: size, space, enclosure below, enclosure above
VIAS = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
VIA_BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

GRID = 0.005

# floorplan
NPN_PITCH   = 7.2     # pSD rings 0.5 apart
CAP_GAP     = 10.0    # between Cc and Ch, the lane and com strips pass
LANE_HALF   = 1.0     # lane and com strips on TopMetal2, at its least width
STRIP_X     = 2.1     # lane strip left of the quarter's axis, com strip right
TM2_SPACE   = 2.0
PLANE_SPACE = 0.6     # wide-line space on Metal4 and Metal5
STUB        = 1.0     # Metal4 stubs from the detectors
RING_WIDTH  = 2.0
RING_PITCH  = 4.0
TM2_SLIT    = 29.5    # TopMetal2 pads stay narrower than the 30 um slit width
FEED_HALF   = 1.1

# ----------------------------------------------------------------------------
# device sizes from the xschem netlists
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


def to_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the size '{text}'")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return value * 1e6


def read_subckt(name):
    path = os.path.join(NETLISTS, f"{name}.spice")
    if not os.path.isfile(path):
        fail(f"core.py: {path} not found, run make netlists first")
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xX":
            params = dict(w.split("=", 1) for w in words if "=" in w)
            bare = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = {"model": bare[-1], "nodes": bare[:-1], "params": params}
    return devices


def need(devices, name, model):
    if name not in devices or devices[name]["model"] != model:
        fail(f"core.py: netlist has no {model} named {name}")
    return devices[name]["params"]


def cap_size(devices, name):
    params = need(devices, name, "cap_cmim")
    return to_um(params["w"]), to_um(params["l"])


def res_size(devices, name):
    params = need(devices, name, "rppd")
    if params.get("b", "0") != "0":
        fail(f"core.py: {name} is bent, the layout draws straight resistors")
    return to_um(params["w"]), to_um(params["l"])


divider = read_subckt("wpd4_rc")
detector = read_subckt("peakdet")

COM_CAP = cap_size(divider, "XCcom")
LANE_CAPS = [cap_size(divider, f"XC{k}") for k in range(1, 5)]
STAR_RES = [res_size(divider, f"XR{k}") for k in range(1, 5)]
COUPLING_CAP = cap_size(detector, "XCc")
HOLD_CAP = cap_size(detector, "XCh")
BASE_RES = res_size(detector, "XRb")
sink = need(detector, "XMsink", "sg13_lv_nmos")
SINK = (to_um(sink["w"]), to_um(sink["l"]), int(sink.get("ng", "1")))
FOLLOWERS = [f"XQ{k}" for k in range(1, 9)]
for name in FOLLOWERS:
    params = need(detector, name, "npn13G2")
    if params.get("Nx", "1") != "1":
        fail(f"core.py: {name} has Nx={params['Nx']}, the kit cell is Nx=1")

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_index = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("core.py: KLayout has no SG13_dev library, set KLAYOUT_PATH to the kit's klayout folder")


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                              snap(max(x1, x2)), snap(max(y1, y2))))


def polygon(cell, layer, points):
    cell.shapes(index[layer]).insert(pya.DPolygon([pya.DPoint(snap(x), snap(y)) for x, y in points]))


def via_array(cell, via, x1, y1, x2, y2):
    """Fills a rectangle with vias, their enclosure taken inside it."""
    size, space, below, above = VIAS[via]
    margin = max(below, above)
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, via, x, y, x + size, y + size)


PAD = {"Metal1": 1.0, "Metal2": 1.0, "Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0,
       "TopMetal1": 2.0, "TopMetal2": 2.2}


def stack(cell, x, y, bottom, top):
    """Via stack centred on (x, y) from one metal up to another."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        half = PAD[METALS[level]] / 2
        box(cell, METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = min(PAD[METALS[level]], PAD[METALS[level + 1]]) / 2
        via_array(cell, VIA_BETWEEN[level], x - half, y - half, x + half, y + half)


def label(cell, layer, name, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    cell.shapes(pin_index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                  snap(max(x1, x2)), snap(max(y1, y2))))
    cell.shapes(pin_index[layer]).insert(
        pya.DText(name, pya.DTrans(pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


def diagonal(cell, layer, start, end, half):
    """Strip at 45 degrees between two points on the diagonal."""
    (x1, y1), (x2, y2) = start, end
    dx = math.copysign(1, x2 - x1)
    dy = math.copysign(1, y2 - y1)
    offset = snap(half / math.sqrt(2))
    polygon(cell, layer, [(x1 - offset * dy * dx, y1 + offset * dx * dx),
                          (x2 - offset * dy * dx, y2 + offset * dx * dx),
                          (x2 + offset * dy * dx, y2 - offset * dx * dx),
                          (x1 + offset * dy * dx, y1 - offset * dx * dx)])


pcell_cache = {}


def pcell(name, **params):
    """One kit PCell variant, made static under a plain name."""
    key = (name, tuple(sorted(params.items())))
    if key in pcell_cache:
        return pcell_cache[key]
    declaration = library.layout().pcell_declaration(name)
    proxy = layout.add_pcell_variant(library, declaration.id(), params)
    static = layout.convert_cell_to_static(proxy)
    tag = "_".join(str(value).replace(".", "p") for _, value in sorted(params.items()))
    layout.cell(static).name = f"{name}_{tag}"
    layout.delete_cell(proxy)
    pcell_cache[key] = layout.cell(static)
    return pcell_cache[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    return [polygon_.bbox().to_dtype(layout.dbu) for polygon_ in region.merged().each()]


def place(parent, child, x, y, orient=pya.DTrans.R0):
    trans = pya.DTrans(pya.DVector(snap(x), snap(y))) * orient
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def mim_cell(size):
    w, l = size
    return pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")


def plate_of(size):
    """Top plate of a cap_cmim relative to its MIM's lower left corner.

    The PCell insets it for most sizes but lets it overhang the MIM for
    some, so it is read rather than assumed.
    """
    plate = pya.DBox()
    for piece in shapes_of(mim_cell(size), "TopMetal1"):
        plate += piece
    return plate


def mim(parent, size, x1, y1):
    """cap_cmim with its MIM's lower left corner at (x1, y1), returning its top plate."""
    place(parent, mim_cell(size), x1, y1)
    return plate_of(size).moved(x1, y1)


def top_pad(cell, plate, left=None, right=None):
    """TopVia2 array and TopMetal2 pad over a top plate, narrower than the slit width."""
    x1 = plate.left if left is None else max(plate.left, left)
    x2 = plate.right if right is None else min(plate.right, right)
    if x2 - x1 > TM2_SLIT:
        if left is None:
            x1 = x2 - TM2_SLIT
        else:
            x2 = x1 + TM2_SLIT
    via_array(cell, "TopVia2", x1, plate.bottom, x2, plate.top)
    box(cell, "TopMetal2", x1, plate.bottom, x2, plate.top)
    return pya.DBox(x1, plate.bottom, x2, plate.top)


# ----------------------------------------------------------------------------
# kit npn13G2
# ----------------------------------------------------------------------------

kit = pya.Layout()
kit.read(KIT_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
NPN_RING = 3.35     # half width of its pSD ring
NPN_TOP = 3.78
NPN_BOTTOM = 3.33
COLLECTOR_Y = (1.01, 1.25)
BASE_Y = (-1.26, -1.02)
EMITTER_Y = (-0.785, 0.77)
EMITTER_HALF = 0.925


# ----------------------------------------------------------------------------

# x is centred on the quarter's axis, y runs from the centre outwards
wc, lc = COUPLING_CAP
wh, lh = HOLD_CAP
cap_top = max(lc, lh) + 1.2
cc_left = -CAP_GAP / 2 - wc
ch_right = CAP_GAP / 2 + wh
row_y = cap_top + 1.0 + NPN_BOTTOM
row_half = (len(FOLLOWERS) - 1) * NPN_PITCH / 2 + NPN_RING
row_left, row_right = -row_half, row_half
ptap_y = row_y + NPN_TOP + 0.5
sink_w, sink_l, sink_ng = SINK
finger = sink_w / sink_ng
sink_y = ptap_y + 0.78 + 1.2
sink_x = 6.0
vdd_x = row_left - 1.0
vb_x = row_left - 3.5
out_x = row_right + 2.0
vss_x = row_right + 5.0
PAD_CLIP = STRIP_X + LANE_HALF + TM2_SPACE + 0.1


def draw_detector(name, tied):
    cell = layout.create_cell(name)

    # coupling and hold capacitors, Cc's top plate is the input
    cc_plate = mim(cell, COUPLING_CAP, cc_left, 0.6)
    ch_plate = mim(cell, HOLD_CAP, CAP_GAP / 2, 0.6)
    # Ch's bottom plate reaches into the gap as a ground tab, and out to the ground stub
    box(cell, "Metal5", -CAP_GAP / 2 + 1.4, 0.0, ch_right + 0.6, lh + 1.2)
    box(cell, "Metal5", ch_right, lh + 1.2 - 1.2, vss_x + 0.6, lh + 1.2)
    # Cc's bottom plate reaches the base stack at the row's left end
    box(cell, "Metal5", min(cc_left - 0.6, vdd_x - 0.6), lc + 1.2 - 1.2, -CAP_GAP / 2 + 0.6, lc + 1.2)

    # top plates up to TopMetal2, both pads kept clear of the strips
    cc_pad = top_pad(cell, cc_plate, right=-PAD_CLIP)
    ch_pad = top_pad(cell, ch_plate, left=PAD_CLIP)
    # The tap sits at Cc's inner edge to keep it short from the lane capacitor.
    link_y = cc_plate.bottom + 2.0
    box(cell, "TopMetal2", cc_pad.right - 0.5, link_y - 2.0, -STRIP_X + LANE_HALF, link_y + 2.0)
    if tied:
        # the ground tie keeps TopMetal1 space to both top plates
        tie_x = snap((cc_plate.right + ch_plate.left) / 2)
        if min(tie_x - cc_plate.right, ch_plate.left - tie_x) < PAD["TopMetal1"] / 2 + 1.64:
            fail("core.py: the gap between Cc and Ch is too narrow for the ground tie")
        stack(cell, tie_x, link_y, "Metal5", "TopMetal2")
        box(cell, "TopMetal2", cc_pad.right - 0.5, link_y - 1.1, tie_x + 1.1, link_y + 1.1)

    # follower row, eight separate devices
    xs = [row_left + NPN_RING + k * NPN_PITCH for k in range(len(FOLLOWERS))]
    for x in xs:
        place(cell, npn, x, row_y)
    box(cell, "Metal1", vb_x - 0.25, row_y + BASE_Y[0], xs[-1] + EMITTER_HALF, row_y + BASE_Y[1])
    box(cell, "Metal1", vdd_x - 0.5, row_y + COLLECTOR_Y[0], xs[-1] + EMITTER_HALF, row_y + COLLECTOR_Y[1])
    box(cell, "Metal2", xs[0] - EMITTER_HALF, row_y + EMITTER_Y[0], out_x + 0.5, row_y + EMITTER_Y[1])

    # base: Cc's bottom plate to the base bar
    base_stack_y = lc + 1.2 - 0.6
    stack(cell, vdd_x, base_stack_y, "Metal2", "Metal5")
    box(cell, "Metal2", vdd_x - 0.5, base_stack_y, vdd_x + 0.5, row_y + BASE_Y[1])
    via_array(cell, "Via1", vdd_x - 0.5, row_y + BASE_Y[0], vdd_x + 0.5, row_y + BASE_Y[1])

    # base resistor to vb, its lower contact on the base bar
    rb_w, rb_l = BASE_RES
    rb_y = row_y + sum(BASE_Y) / 2 + 0.28
    place(cell, pcell("rppd", w=f"{rb_w:.3f}u", l=f"{rb_l:.3f}u", b="0"), vb_x - rb_w / 2, rb_y)
    vb_y = rb_y + rb_l + 1.2
    box(cell, "Metal1", vb_x - 0.23, rb_y + rb_l + 0.13, vb_x + 0.23, vb_y)
    stack(cell, vb_x, vb_y, "Metal1", "Metal4")

    # collectors to vdd
    vdd_y = row_y + COLLECTOR_Y[1] + 0.3
    stack(cell, vdd_x, vdd_y, "Metal1", "Metal4")

    # emitters: Ch's top plate comes down at the row's right end
    stack(cell, out_x, row_y, "Metal2", "TopMetal2")
    box(cell, "TopMetal2", min(ch_pad.right - 2.2, out_x - 1.1), ch_pad.top - 2.2, out_x + 1.1, ch_pad.top)
    box(cell, "TopMetal2", out_x - 1.1, ch_pad.top - 2.2, out_x + 1.1, row_y)

    # substrate ties above the row
    tie = pcell("ptap1", w="0.78u", l=f"{vss_x + 0.5 - row_left:.2f}u")
    place(cell, tie, vss_x + 0.5, ptap_y, pya.DTrans(pya.DTrans.R90))
    box(cell, "Metal1", row_left + 0.5, ptap_y + 0.14, vss_x + 0.5, ptap_y + 0.64)
    stack(cell, vss_x, ptap_y + 0.39, "Metal1", "Metal4")
    via_array(cell, "Via4", vss_x - 0.5, lh + 1.2 - 1.0, vss_x + 0.5, lh + 1.2 - 0.1)
    box(cell, "Metal4", vss_x - 0.5, lh + 1.2 - 1.0, vss_x + 0.5, ptap_y + 0.39)

    # sink: sources down to the ties, drains over the top to the emitter bar
    device = pcell("nmos", w=f"{sink_w:.3f}u", l=f"{sink_l:.3f}u", ng=str(sink_ng))
    place(cell, device, sink_x, sink_y)
    strips = sorted(shapes_of(device, "Metal1"), key=lambda b: b.left)
    gates = sorted(shapes_of(device, "GatPoly"), key=lambda b: b.left)
    activ = shapes_of(device, "Activ")[0]
    top = sink_y + finger
    for number, strip in enumerate(strips):
        x1, x2 = sink_x + strip.left, sink_x + strip.right
        if number % 2 == 0:
            box(cell, "Metal1", x1, ptap_y + 0.5, x2, sink_y + 0.1)
        else:
            box(cell, "Metal1", x1, top - 0.1, x2, top + 1.4)
    drain_x = sink_x + activ.right + 0.6
    box(cell, "Metal1", sink_x + strips[1].left, top + 1.0, drain_x + 0.3, top + 1.4)
    box(cell, "Metal1", drain_x - 0.3, top + 0.6, drain_x + 0.3, top + 1.4)
    via_array(cell, "Via1", drain_x - 0.3, top + 0.6, drain_x + 0.3, top + 1.4)
    box(cell, "Metal2", drain_x - 0.3, row_y, drain_x + 0.3, top + 1.4)

    # gate bar and contact to vbn
    gate_y = top + 0.3
    for gate in gates:
        box(cell, "GatPoly", sink_x + gate.left, top, sink_x + gate.right, gate_y + 0.5)
    gate_x = sink_x - 0.9
    box(cell, "GatPoly", gate_x - 0.25, gate_y, sink_x + gates[-1].right, gate_y + 0.5)
    box(cell, "Cont", gate_x - 0.08, gate_y + 0.17, gate_x + 0.08, gate_y + 0.33)
    vbn_y = gate_y + 0.25
    stack(cell, gate_x, vbn_y, "Metal1", "Metal4")

    height = snap(top + 3.0)
    stubs = {"vb": (vb_x, vb_y), "vdd": (vdd_x, vdd_y), "out": (out_x, row_y),
             "vss": (vss_x, ptap_y + 0.39), "vbn": (gate_x, vbn_y)}
    for x, y in stubs.values():
        box(cell, "Metal4", x - STUB / 2, y, x + STUB / 2, height)
    return cell, height, {net: x for net, (x, _) in stubs.items()}, link_y


lane_detector, det_height, stub_x, tap_y = draw_detector("peakdet_lane", tied=False)
tied_detector, _, _, _ = draw_detector("peakdet_tied", tied=True)
det_box = lane_detector.dbbox()

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# Every quarter is the north one turned about the common node, lane 1
# north and the others clockwise.
QUARTERS = {1: pya.DTrans.R0, 2: pya.DTrans.R270, 3: pya.DTrans.R180, 4: pya.DTrans.R90}

com_w, com_l = COM_CAP
com_plate = plate_of(COM_CAP).moved(-com_w / 2, -com_l / 2)
# the star resistors start just outside the star node under Ccom
res_inner = max(w for w, _ in STAR_RES) / 2 + 1.3
star = res_inner - 0.13

# The lane stack keeps TopMetal1 space from Ccom's plate, the lane
# capacitor the same from the stack, and the star wire and detector tap
# both stay under 20 um.
STACK_Y = 20.0
if STACK_Y - PAD["TopMetal1"] / 2 - 1.74 < com_plate.top:
    fail("core.py: the lane stack is too close to Ccom")

# detectors just clear of each other and of the feed's TopMetal2
det_clear = snap(max(det_box.right, -det_box.left) + 1.0)
det_y = snap(max(det_clear + 2.0,
                 det_box.right + (FEED_HALF + TM2_SPACE + 0.2) * math.sqrt(2)))
plane_half = det_y - 1.0
feed_end = snap(det_y + 3.0)

RING_NETS = ["vss", "vdd", "vbn", "vlane"]
corner_x = -det_clear - det_box.right
corner_y = det_clear
ring_inner = snap(max(det_y + det_height + 2.0, -corner_x - det_box.left + 1.0))
ring_radius = {net: ring_inner + k * RING_PITCH for k, net in enumerate(RING_NETS)}
edge = snap(ring_radius["vlane"] + RING_WIDTH + 3.0)

# ----------------------------------------------------------------------------
# quarter cell: star resistor, lane capacitor, strips and detector
# ----------------------------------------------------------------------------

# A lane's quarter is drawn from its own capacitor and star resistor, so a
# netlist whose lanes differ is drawn as it stands; equal lanes share one
# quarter cell.
quarters = {}


def draw_quarter(lane_cap, star_res):
    key = (lane_cap, star_res)
    if key in quarters:
        return quarters[key]
    quarter = layout.create_cell(f"quarter{len(quarters) + 1}")
    res_w, res_l = star_res
    outer_pad = res_inner + res_l + 0.13
    lane_plate = plate_of(lane_cap)
    lane_cap_x = snap(STRIP_X - LANE_HALF - TM2_SPACE - 0.1 - lane_plate.right)
    lane_cap_y = snap(STACK_Y + PAD["TopMetal1"] / 2 + 1.74 - lane_plate.bottom)

    # star resistor from the star node, out on Metal2 to the lane stack
    place(quarter, pcell("rppd", w=f"{res_w:.3f}u", l=f"{res_l:.3f}u", b="0"), -res_w / 2, res_inner)
    via_array(quarter, "Via1", -res_w / 2 + 0.02, outer_pad, res_w / 2 - 0.02, outer_pad + 0.3)
    box(quarter, "Metal2", -res_w / 2 + 0.02, outer_pad, res_w / 2 - 0.02, outer_pad + 0.3)
    box(quarter, "Metal2", -STRIP_X - 0.5, outer_pad, -STRIP_X + 0.5, STACK_Y)
    stack(quarter, -STRIP_X, STACK_Y, "Metal2", "TopMetal2")

    # lane capacitor, its bottom plate on the ground plane
    plate = mim(quarter, lane_cap, lane_cap_x, lane_cap_y)
    pad = top_pad(quarter, plate)
    box(quarter, "TopMetal2", pad.left, STACK_Y - PAD["TopMetal2"] / 2, pad.right, pad.top)

    # lane and com strips out through the detector's channel to the edge
    box(quarter, "TopMetal2", -STRIP_X - LANE_HALF, STACK_Y, -STRIP_X + LANE_HALF, edge)
    box(quarter, "TopMetal2", STRIP_X - LANE_HALF, com_plate.top - 0.5, STRIP_X + LANE_HALF, edge)

    # detector, its hold capacitor's plate joined to the ground plane
    place(quarter, lane_detector, 0.0, det_y)
    box(quarter, "Metal5", -CAP_GAP / 2 + 1.4, plane_half - 0.5, ch_right, det_y + 0.5)

    # stubs out to the rings, and the detector output to the edge
    top = det_y + det_height
    for net, x in stub_x.items():
        ring = ring_radius["vlane" if net == "vb" else net] if net != "out" else None
        end = edge if ring is None else ring + RING_WIDTH
        box(quarter, "Metal4", x - STUB / 2, top - 0.1, x + STUB / 2, end)
        if ring is not None:
            via_array(quarter, "Via3", x - STUB / 2, ring, x + STUB / 2, ring + RING_WIDTH)

    quarters[key] = (quarter, lane_cap_y + lane_plate.top, outer_pad)
    return quarters[key]


def to_core(k, x, y):
    point = pya.DTrans(QUARTERS[k]) * pya.DPoint(x, y)
    return point.x, point.y


core = layout.create_cell("core")
for k in range(1, 5):
    quarter, _, _ = draw_quarter(LANE_CAPS[k - 1], STAR_RES[k - 1])
    place(core, quarter, 0.0, 0.0, pya.DTrans(QUARTERS[k]))
    for name, x, layer, depth in ((f"lane{k}", -STRIP_X, "TopMetal2", 2.0),
                                  ("com", STRIP_X, "TopMetal2", 2.0),
                                  (f"det{k}", stub_x["out"], "Metal4", 1.0)):
        half = LANE_HALF if layer == "TopMetal2" else STUB / 2
        x1, y1 = to_core(k, x - half, edge - depth)
        x2, y2 = to_core(k, x + half, edge)
        label(core, layer, name, x1, y1, x2, y2)

# ----------------------------------------------------------------------------
# centre: common capacitor over the star node
# ----------------------------------------------------------------------------

com_pad = top_pad(core, mim(core, COM_CAP, -com_w / 2, -com_l / 2))
box(core, "Metal1", -star, -star, star, star)

# ----------------------------------------------------------------------------
# ground plane under the capacitors
# ----------------------------------------------------------------------------

# Metal5 and Metal4 under the whole centre, with holes for the lane stacks,
# and a tongue under the feed that carries vss out to the driver.
plane = pya.Region(pya.DBox(-plane_half, -plane_half, plane_half, plane_half).to_itype(layout.dbu))
metal5_box = pya.Region(lane_detector.begin_shapes_rec(index["Metal5"])).bbox().to_dtype(layout.dbu)
tongue = pya.DBox(snap(metal5_box.right + 0.7), snap(-metal5_box.left + 0.7), feed_end + 4.0, feed_end + 4.0)
plane += pya.Region(tongue.to_itype(layout.dbu))
for k in range(1, 5):
    x, y = to_core(k, -STRIP_X, STACK_Y)
    hole = PAD["Metal5"] / 2 + PLANE_SPACE
    plane -= pya.Region(pya.DBox(x - hole, y - hole, x + hole, y + hole).to_itype(layout.dbu))
for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
    x1, y1 = sx * (com_plate.right + 2.0), sy * (com_plate.right + 2.0)
    via_array(core, "Via4", x1, y1, x1 + sx * 12.0, y1 + sy * 12.0)
via_array(core, "Via4", tongue.left, tongue.top - 6.0, tongue.right, tongue.top)
# Slits: a plane wider than 30 um needs them (Slt.c), so each layer gets
# 3 um holes on a 10 um grid about the centre, each kept 1.5 um from the
# vias and MIM on that layer and 1 um inside the plane, which leaves no
# metal more than 15 um from an edge.
KEEP_OUT = {"Metal4": ("Via3", "Via4"), "Metal5": ("MIM", "Via4", "TopVia1")}
SLIT, SLIT_PITCH = 3.0, 10.0
inside = plane.sized(-int(1.0 / layout.dbu))
count = int(plane_half // SLIT_PITCH) + 1
for layer, obstacles in KEEP_OUT.items():
    keep_out = pya.Region()
    for obstacle in obstacles:
        keep_out += pya.Region(core.begin_shapes_rec(index[obstacle]))
    keep_out = keep_out.sized(int(1.5 / layout.dbu))
    slotted = plane.dup()
    for i in range(-count, count + 1):
        for j in range(-count, count + 1):
            x, y = i * SLIT_PITCH, j * SLIT_PITCH
            hole = pya.Region(pya.DBox(x - SLIT / 2, y - SLIT / 2,
                                       x + SLIT / 2, y + SLIT / 2).to_itype(layout.dbu))
            if (hole - inside).is_empty() and (hole & keep_out).is_empty():
                slotted -= hole
    core.shapes(index[layer]).insert(slotted)
label(core, "Metal5", "vss", tongue.right - 3.0, tongue.top - 3.0, tongue.right, tongue.top)

# ----------------------------------------------------------------------------
# feed from the driver's corner
# ----------------------------------------------------------------------------

# The com strip and the feed leave the pad 45 degrees apart, so the wedge
# between them is filled to keep the TopMetal2 space rule.
start = com_plate.right - 1.5
diagonal(core, "TopMetal2", (start, start), (feed_end, feed_end), FEED_HALF)
wedge_top = snap(STRIP_X + LANE_HALF + FEED_HALF * math.sqrt(2) + TM2_SPACE * math.sqrt(2) + 0.5)
polygon(core, "TopMetal2", [(STRIP_X + LANE_HALF, com_plate.top - 0.5),
                            (STRIP_X + LANE_HALF, wedge_top),
                            (wedge_top - FEED_HALF * math.sqrt(2), wedge_top),
                            (com_plate.top + 0.5, com_plate.top - 0.5)])
label(core, "TopMetal2", "com", feed_end - FEED_HALF, feed_end - FEED_HALF,
      feed_end + FEED_HALF, feed_end + FEED_HALF)

# ----------------------------------------------------------------------------
# rings, open at the driver's corner
# ----------------------------------------------------------------------------

notch = pya.DBox(det_clear, -det_box.left + 1.0, edge + 1.0, edge + 1.0)
for net, radius in ring_radius.items():
    outer = radius + RING_WIDTH
    ring = pya.Region(pya.DBox(-outer, -outer, outer, outer).to_itype(layout.dbu))
    ring -= pya.Region(pya.DBox(-radius, -radius, radius, radius).to_itype(layout.dbu))
    ring -= pya.Region(notch.to_itype(layout.dbu))
    core.shapes(index["Metal3"]).insert(ring)
    label(core, "Metal3", net, -outer, -RING_WIDTH / 2, -radius, RING_WIDTH / 2)

# ----------------------------------------------------------------------------
# dummy and replica, mirrored about the feed diagonal
# ----------------------------------------------------------------------------

pair = layout.create_cell("pair")
place(pair, tied_detector, 0.0, 0.0)
for net, x in stub_x.items():
    if net in ("vb", "out"):
        end = edge - corner_y
    else:
        ring = ring_radius[net] - corner_y
        end = ring + RING_WIDTH
        via_array(pair, "Via3", x - STUB / 2, ring, x + STUB / 2, ring + RING_WIDTH)
    box(pair, "Metal4", x - STUB / 2, det_height - 0.1, x + STUB / 2, end)

north_west = pya.DTrans(pya.DTrans.R0, pya.DVector(corner_x, corner_y))
south_east = pya.DTrans(pya.DTrans.M45, pya.DVector(corner_y, corner_x))
for trans, vb_name, out_name in ((north_west, "vdum", "detd"), (south_east, "vrep", "detr")):
    core.insert(pya.DCellInstArray(pair.cell_index(), trans))
    for net, name in (("vb", vb_name), ("out", out_name)):
        x = stub_x[net]
        corner1 = trans * pya.DPoint(x - STUB / 2, edge - corner_y - 1.0)
        corner2 = trans * pya.DPoint(x + STUB / 2, edge - corner_y)
        label(core, "Metal4", name, corner1.x, corner1.y, corner2.x, corner2.y)

# ----------------------------------------------------------------------------
# RF routes
# ----------------------------------------------------------------------------

# Each RF route is printed with its end points in the netlist's node order,
# so scripts/routes.py takes the sign of every coupling from the drawing.
# The lane pin is the lane strip's outer end, where the spiral and the
# outgoing line attach, and the strip runs from it to the lane capacitor.
THICKNESS = {"TopMetal2": 3.0}

routes, short = [], []
for k in range(1, 5):
    _, lane_pad_top, outer_pad = draw_quarter(LANE_CAPS[k - 1], STAR_RES[k - 1])
    routes += [(f"com{k}", "TopMetal2", "com", f"a{k}",
                to_core(k, STRIP_X, com_pad.top), to_core(k, STRIP_X, edge), 2 * LANE_HALF),
               (f"lane{k}", "TopMetal2", f"lane{k}", f"cap{k}",
                to_core(k, -STRIP_X, edge), to_core(k, -STRIP_X, lane_pad_top), 2 * LANE_HALF)]
    short += [(f"star{k}", STACK_Y - outer_pad),
              (f"tap{k}", det_y + tap_y - 2.0 - lane_pad_top)]
routes.insert(0, ("feed", "TopMetal2", "out", "com", (feed_end, feed_end),
                  (com_pad.right, com_pad.right), 2 * FEED_HALF))
for name, length in short:
    if length >= 20.0:
        fail(f"core.py: the {name} route is {length:.2f} um, it must stay under 20 um")

lines = []
for name, layer, node_from, node_to, (x1, y1), (x2, y2), width in routes:
    if math.hypot(x2 - x1, y2 - y1) < 20.0:
        fail(f"core.py: the {name} route is under 20 um, list it with the short ones")
    lines.append(f"{name} {layer} {node_from} {node_to} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} "
                 f"{width:.2f} {THICKNESS[layer]:.2f}")

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
core_box = core.dbbox()
layout.write(OUTPUT)
with open(ROUTES, "w") as handle:
    handle.write("\n".join(lines) + "\n")
for line in lines:
    print(f"core.py: route {line}")
print(f"core.py: detectors at {det_y:.2f}, box {det_box}, rings from {ring_inner:.2f}, edge {edge:.2f}")
print(f"core.py: wrote {OUTPUT}, {core_box.width():.2f} x {core_box.height():.2f} um, "
      f"{core_box.width() * core_box.height():.0f} um2")
