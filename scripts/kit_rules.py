#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py  latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD_block": (7, 21), "pSD": (14, 0),
    "NWell": (31, 0), "EmWind": (33, 0), "MIM": (36, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0

# figure, layer, width exceeded, parallel run exceeded, least space (um)
WIDE_RULES = [
    ("m1_e",   "Metal1",    0.30,  1.0, 0.22),
    ("m1_f",   "Metal1",    10.0, 10.0, 0.60),
    ("m2_e",   "Metal2",    0.39,  1.0, 0.24),
    ("m2_f",   "Metal2",    10.0, 10.0, 0.60),
    ("m3_e",   "Metal3",    0.39,  1.0, 0.24),
    ("m3_f",   "Metal3",    10.0, 10.0, 0.60),
    ("m4_e",   "Metal4",    0.39,  1.0, 0.24),
    ("m4_f",   "Metal4",    10.0, 10.0, 0.60),
    ("m5_e",   "Metal5",    0.39,  1.0, 0.24),
    ("m5_f",   "Metal5",    10.0, 10.0, 0.60),
    ("tm2_br", "TopMetal2", 5.0,  50.0, 5.00),
]

# The distance zone is a 64-gon inscribed in the circle, with corners on the
# axes and diagonals, so it errs towards flagging.
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def read_layout(path, top_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: file not found")
    layout = db.Layout()
    # the stream reader's own warnings would land among the figures
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(path, options)
    except RuntimeError as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else "unreadable"
        raise RuleError(f"{path}: cannot read the layout ({first})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell named {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    # Shapes are copied in, since a region made from an iterator still reads
    # the layout, which is gone once this returns.
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        region = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, top.name, regions


def netlist_devices(path, top_name):
    """MIM capacitors and npn13G2 transistors in one subcircuit of a netlist."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: file not found")
    counts = {"cap_cmim": 0, "npn13g2": 0}
    inside = False
    found = False
    with open(path) as handle:
        for line in handle:
            words = line.lower().split()
            if not words:
                continue
            if words[0] == ".subckt":
                inside = len(words) > 1 and words[1] == top_name.lower()
                found = found or inside
            elif words[0] == ".ends":
                inside = False
            elif inside and words[0].startswith("x"):
                for model in counts:
                    if model in words:
                        counts[model] += 1
    if not found:
        raise RuleError(f"{path}: no subcircuit {top_name}")
    return counts


def check_netlist(path, top_name, regions):
    """The layout measured must be the one the netlist was extracted from."""
    counts = netlist_devices(path, top_name)
    drawn = {"cap_cmim": regions["MIM"].count(), "npn13g2": regions["EmWind"].count()}
    for model, count in counts.items():
        if drawn[model] != count:
            raise RuleError(f"{path}: {count} {model} in the netlist but {drawn[model]} in the layout")


# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(dbu, regions):
    """N+ pieces outside NWell lying farther than 20 um from a contacted substrate tie."""
    outside = regions["NWell"]
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD_block"]) - outside
    ties = (regions["Activ"] & regions["pSD"]) - outside
    ties = ties.interacting(regions["Cont"])
    reach = ties.minkowski_sum(circle(TIE_DISTANCE_UM / dbu)).merged()
    far = (n_plus - reach).merged()
    return far.count()


def wide_spacing(dbu, metal, width, run, space):
    """Edge pairs closer than space beside parts wider than width over a run above run."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                   None, round(run / dbu) + 1, None)
    return pairs.count()


def figures(dbu, regions):
    result = {"lu_b": latch_up(dbu, regions)}
    for name, layer, width, run, space in WIDE_RULES:
        result[name] = wide_spacing(dbu, regions[layer], width, run, space)
    result["mn_e"] = sum(result[f"m{k}_e"] for k in range(2, 6))
    result["mn_f"] = sum(result[f"m{k}_f"] for k in range(2, 6))
    return result


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing counts of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--netlist", default=None,
                        help="extracted netlist whose device counts the layout must match")
    args = parser.parse_args()
    try:
        dbu, top_name, regions = read_layout(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, top_name, regions)
        result = figures(dbu, regions)
    except RuleError as error:
        print(f"kit_rules.py: {error}", file=sys.stderr)
        return 1
    for name, count in result.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
