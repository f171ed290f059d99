#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# routes.py  drawn RF routes as coupled inductors
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from command_line import Parser

# mu0 / 4 pi in pH per um
MU0_4PI = 0.1

# Filaments across each bar. Equal current in each, so the sum is the DC
# partial inductance; at 24 GHz the current crowds to the facing edges,
# which this leaves out.
FILAMENTS_WIDTH = 6
FILAMENTS_THICKNESS = 6

# Outer integral of a pair that is not parallel: Gauss-Legendre on equal panels
PANELS = 64
POINTS = 8

# TopMetal2 (the kit's Magic extraction deck, typical), and its resistivity's
# skin depth at the carrier frequency
SHEET_OHM = {"TopMetal2": 0.011}
THICKNESS_UM = {"TopMetal2": 3.0}
MU0 = 4e-7 * math.pi
FREQUENCY_HZ = 24e9

NAMES = ["feed"] + [f"{kind}{lane}" for lane in range(1, 5) for kind in ("com", "lane")]


class RouteError(Exception):
    pass


@dataclass(frozen=True)
class Route:
    name: str
    layer: str
    node_from: str
    node_to: str
    start: tuple
    end: tuple
    width: float
    thickness: float

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return np.subtract(self.end, self.start) / self.length


# ----------------------------------------------------------------------------
# route list from the layout script
# ----------------------------------------------------------------------------

def read_routes(path):
    """Routes by name from the list layout/core.py writes.

    Each line: name layer node_from node_to x1 y1 x2 y2 width thickness,
    in um, the first point at node_from. Every route of NAMES must be there
    once, and nothing else.
    """
    if not os.path.isfile(path):
        raise RouteError(f"{path}: file not found, run make layout first")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise RouteError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise RouteError(f"{path}: last line has no newline (file cut short)")

    routes = {}
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        fields = line.split()
        if len(fields) != 10:
            raise RouteError(f"{path}: line {number} has {len(fields)} fields, expected 10")
        name, layer, node_from, node_to = fields[:4]
        try:
            x1, y1, x2, y2, width, thickness = (float(field) for field in fields[4:])
        except ValueError:
            raise RouteError(f"{path}: line {number} holds a non-numeric field")
        if not all(math.isfinite(v) for v in (x1, y1, x2, y2, width, thickness)):
            raise RouteError(f"{path}: line {number} holds a non-finite value")
        if name in routes:
            raise RouteError(f"{path}: route {name} listed twice")
        if layer not in SHEET_OHM:
            raise RouteError(f"{path}: route {name} is on {layer}, which has no sheet resistance here")
        if width <= 0 or thickness <= 0 or (x1, y1) == (x2, y2):
            raise RouteError(f"{path}: route {name} has no length, width or thickness")
        routes[name] = Route(name, layer, node_from, node_to, (x1, y1, 0.0), (x2, y2, 0.0),
                             width, thickness)
    if sorted(routes) != sorted(NAMES):
        raise RouteError(f"{path}: routes {sorted(routes)}, expected {sorted(NAMES)}")
    return [routes[name] for name in NAMES]


# ----------------------------------------------------------------------------
# filaments
# ----------------------------------------------------------------------------

def filaments(route, across=FILAMENTS_WIDTH, through=FILAMENTS_THICKNESS):
    """Start and end points of the bar's filaments, and each one's own GMD."""
    axis = route.direction
    side = np.cross([0.0, 0.0, 1.0], axis)
    if np.linalg.norm(side) < 1e-9:
        raise RouteError(f"route {route.name} is not in the plane of the die")
    side /= np.linalg.norm(side)
    up = np.array([0.0, 0.0, 1.0])
    cell_w = route.width / across
    cell_t = route.thickness / through
    offsets = np.array([(i - (across - 1) / 2) * cell_w * side + (j - (through - 1) / 2) * cell_t * up
                        for i in range(across) for j in range(through)])
    starts = np.asarray(route.start) + offsets
    ends = np.asarray(route.end) + offsets
    # geometric mean distance of a rectangle from itself, Grover's 0.2235 (w + t)
    own = 0.2235 * (cell_w + cell_t)
    return starts, ends, own


def _f_parallel(x, d):
    """x asinh(x/d) - sqrt(x^2 + d^2), less the term in ln d that cancels."""
    r = np.hypot(x, d)
    return np.abs(x) * np.log(np.abs(x) + r) - r


def parallel_mutual(a1, a2, b1, b2, d):
    """Neumann's integral of two parallel filaments, both along +x.

    a1 < a2 and b1 < b2 are their ends along the axis, d the distance
    between the axes, in um. Returns pH. The ln d terms of the four parts
    add to ln d (|b2-a1| - |b2-a2| - |b1-a1| + |b1-a2|), which is kept
    because it vanishes only where the projections do not overlap.
    """
    total = (_f_parallel(b2 - a1, d) - _f_parallel(b2 - a2, d)
             - _f_parallel(b1 - a1, d) + _f_parallel(b1 - a2, d))
    overlap = np.abs(b2 - a1) - np.abs(b2 - a2) - np.abs(b1 - a1) + np.abs(b1 - a2)
    with np.errstate(divide="ignore", invalid="ignore"):
        total = total - np.where(overlap != 0, overlap * np.log(np.where(d > 0, d, 1.0)), 0.0)
    return MU0_4PI * total


def _line_integral(x1, x2, d):
    """Integral of 1 / sqrt(x^2 + d^2) from x1 to x2, stable for d near 0."""
    r1, r2 = np.hypot(x1, d), np.hypot(x2, d)
    ahead = np.log((np.abs(x2) + r2) / np.where(np.abs(x1) + r1 > 0, np.abs(x1) + r1, 1.0))
    straddle = (np.log((x2 + r2) / np.where(d > 0, d, 1.0))
                + np.log((-x1 + r1) / np.where(d > 0, d, 1.0)))
    return np.where(x1 >= 0, ahead, np.where(x2 <= 0, -ahead, straddle))


def general_mutual(p1, p2, q1, q2):
    """Neumann's integral of filaments p1-p2 and q1-q2 at any angle, in pH.

    The integral along q is closed form; the one along p is Gauss-Legendre.
    Points are arrays of shape (n, 3), one pair of filaments a row.
    """
    length_p = np.linalg.norm(p2 - p1, axis=1)
    length_q = np.linalg.norm(q2 - q1, axis=1)
    u = (p2 - p1) / length_p[:, None]
    v = (q2 - q1) / length_q[:, None]
    cosine = np.sum(u * v, axis=1)

    nodes, weights = np.polynomial.legendre.leggauss(POINTS)
    edges = np.linspace(0.0, 1.0, PANELS + 1)
    centres = (edges[:-1] + edges[1:]) / 2
    half = (edges[1] - edges[0]) / 2
    s = (centres[:, None] + half * nodes[None, :]).ravel()
    w = np.tile(weights * half, PANELS)

    points = p1[:, None, :] + s[None, :, None] * (p2 - p1)[:, None, :]
    relative = points - q1[:, None, :]
    along = np.sum(relative * v[:, None, :], axis=2)
    off = np.sqrt(np.maximum(np.sum(relative ** 2, axis=2) - along ** 2, 0.0))
    inner = _line_integral(-along, length_q[:, None] - along, off)
    return MU0_4PI * cosine * length_p * np.sum(inner * w[None, :], axis=1)


def filament_mutuals(p1, p2, q1, q2, own=None):
    """Mutual of each filament pair; own is the GMD where a filament meets itself."""
    u = (p2 - p1) / np.linalg.norm(p2 - p1, axis=1)[:, None]
    v = (q2 - q1) / np.linalg.norm(q2 - q1, axis=1)[:, None]
    cosine = np.sum(u * v, axis=1)
    parallel = np.abs(np.abs(cosine) - 1.0) < 1e-12
    result = np.zeros(len(p1))

    if np.any(parallel):
        pu, qa, qb = u[parallel], q1[parallel], q2[parallel]
        origin = p1[parallel]
        a2 = np.sum((p2[parallel] - origin) * pu, axis=1)
        b_start = np.sum((qa - origin) * pu, axis=1)
        b_end = np.sum((qb - origin) * pu, axis=1)
        foot = origin + b_start[:, None] * pu
        d = np.linalg.norm(qa - foot, axis=1)
        if own is not None:
            d = np.where(d < 1e-9, own, d)
        same = cosine[parallel] > 0
        b1 = np.where(same, b_start, b_end)
        b2 = np.where(same, b_end, b_start)
        sign = np.where(same, 1.0, -1.0)
        result[parallel] = sign * parallel_mutual(np.zeros_like(a2), a2, b1, b2, d)

    if np.any(~parallel):
        result[~parallel] = general_mutual(p1[~parallel], p2[~parallel], q1[~parallel], q2[~parallel])
    return result


# ----------------------------------------------------------------------------
# routes
# ----------------------------------------------------------------------------

def inductance_ph(first, second):
    """Signed partial inductance between two bars, each in its node order.

    With first is second it is the bar's self inductance. The sign is
    positive where currents from node_from to node_to in both bars aid.
    """
    p1, p2, own_p = filaments(first)
    q1, q2, _ = filaments(second)
    n, m = len(p1), len(q1)
    pi, qj = np.repeat(np.arange(n), m), np.tile(np.arange(m), n)
    values = filament_mutuals(p1[pi], p2[pi], q1[qj], q2[qj],
                              own=own_p if first is second else None)
    return float(values.mean())


def inductance_matrix(routes):
    count = len(routes)
    matrix = np.zeros((count, count))
    for i in range(count):
        for j in range(i, count):
            matrix[i, j] = matrix[j, i] = inductance_ph(routes[i], routes[j])
    return matrix


def skin_depth_um(route, frequency=FREQUENCY_HZ):
    resistivity = SHEET_OHM[route.layer] * route.thickness * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6


def resistance_ohm(route, frequency=FREQUENCY_HZ):
    """Series resistance at frequency: the sheet resistance over the skin's share of the section."""
    depth = skin_depth_um(route, frequency)
    w, t = route.width, route.thickness
    section = w * t - max(w - 2 * depth, 0.0) * max(t - 2 * depth, 0.0)
    return SHEET_OHM[route.layer] * route.length / w * (w * t / section)


def grover_ph(length, width, thickness):
    """Straight bar (Grover): 0.2 nH/mm l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l), um in."""
    l_cm = length * 1e-4
    return 2000.0 * l_cm * (math.log(2 * length / (width + thickness)) + 0.5
                            + 0.2235 * (width + thickness) / length)


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

PORTS = ["out", "com", "a1", "a2", "a3", "a4", "lane1", "lane2", "lane3", "lane4",
         "cap1", "cap2", "cap3", "cap4"]


def subcircuit(routes, source):
    matrix = inductance_matrix(routes)
    eigen = np.linalg.eigvalsh(matrix)
    if eigen.min() <= 0:
        raise RouteError("the inductance matrix is not positive definite")
    lines = [
        "* ----------------------------------------------------------------------------",
        "* routes.spice  drawn RF routes of the core, coupled",
        "* ----------------------------------------------------------------------------",
        "",
        f"* Generated by scripts/routes.py from {source}, which layout/core.py",
        "* writes; do not edit. Each route is its partial self inductance, every",
        "* pair is coupled (Neumann's integral over 6 x 6 filaments a bar), and",
        f"* each carries its resistance at {FREQUENCY_HZ / 1e9:g} GHz: the sheet resistance "
        f"({SHEET_OHM['TopMetal2'] * 1e3:g} mohm/sq",
        "* on TopMetal2) over the share of the section within a skin depth of its",
        "* surface. Element node order is the route's drawn direction.",
        "",
        "* route      from   to      length  width   L (pH)   R (ohm)",
    ]
    for route, inductance in zip(routes, np.diag(matrix)):
        lines.append(f"* {route.name:<9} {route.node_from:<6} {route.node_to:<6} "
                     f"{route.length:7.2f} {route.width:6.2f} {inductance:8.2f} "
                     f"{resistance_ohm(route):8.3f}")
    lines += ["", ".subckt routes " + " ".join(PORTS)]
    for route, inductance in zip(routes, np.diag(matrix)):
        lines.append(f"l{route.name:<7} {route.node_from:<6} m{route.name:<7} {inductance:.2f}p")
        lines.append(f"r{route.name:<7} m{route.name:<7} {route.node_to:<6} {resistance_ohm(route):.4f}")
    lines.append("")
    lines.append("* couplings, M / sqrt(L1 L2), every pair")
    for i in range(len(routes)):
        for j in range(i + 1, len(routes)):
            k = matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j])
            lines.append(f"k{routes[i].name}_{routes[j].name:<7} l{routes[i].name:<7} "
                         f"l{routes[j].name:<7} {k:+.5f}")
    lines += [".ends routes", ""]

    # the feed alone, for benches that take the driver without the core
    feed = routes[NAMES.index("feed")]
    lines += ["* feed alone, uncoupled, for the driver's own benches",
              ".subckt feed out com",
              f"lfeed    out    mfeed    {matrix[0, 0]:.2f}p",
              f"rfeed    mfeed    com    {resistance_ohm(feed):.4f}",
              ".ends feed", ""]
    return "\n".join(lines)


def main():
    parser = Parser(description="Coupled route subcircuit from the drawn core's route list.")
    parser.add_argument("routes", help="route list written by layout/core.py")
    parser.add_argument("output", help="subcircuit to write, or - for stdout")
    parser.add_argument("--source", default="build/layout/routes.txt",
                        help="route list's name as the header gives it")
    args = parser.parse_args()
    try:
        text = subcircuit(read_routes(args.routes), args.source)
    except RouteError as error:
        print(f"routes.py: {error}", file=sys.stderr)
        return 1
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
