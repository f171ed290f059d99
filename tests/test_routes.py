# ----------------------------------------------------------------------------
# test_routes.py  coupled route inductances against the drawing
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import routes
from routes import Route, RouteError

ROUTES = os.path.join(ROOT, "build", "layout", "routes.txt")
SUBCKT = os.path.join(ROOT, "spice", "routes.spice")
MACRO = os.path.join(ROOT, "spice", "quadsplit.spice")
CORE_ISO = os.path.join(ROOT, "benches", "core_iso.sp")
SCRIPT = os.path.join(ROOT, "scripts", "routes.py")
LANES = range(1, 5)


def bar(start, end, width=2.0, thickness=3.0, name="bar"):
    return Route(name, "TopMetal2", "a", "b", (*start, 0.0), (*end, 0.0), width, thickness)


def filament(start, end, name="filament"):
    return bar(start, end, 1e-6, 1e-6, name)


def grover_filaments_ph(length, distance):
    """Two equal parallel filaments side by side (Grover), um in."""
    ratio = length / distance
    return 0.2 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def brute_force_ph(first, second, points=3000):
    """Neumann's double sum over the centre lines, midpoint rule."""
    s = (np.arange(points) + 0.5) / points
    p = np.array(first.start) + s[:, None] * np.subtract(first.end, first.start)
    q = np.array(second.start) + s[:, None] * np.subtract(second.end, second.start)
    dl1 = np.subtract(first.end, first.start) / points
    dl2 = np.subtract(second.end, second.start) / points
    distance = np.linalg.norm(p[:, None, :] - q[None, :, :], axis=2)
    return 0.1 * np.dot(dl1, dl2) * np.sum(1 / distance)


def read_drawn():
    if not os.path.isfile(ROUTES):
        pytest.fail(f"{ROUTES} not found, run make layout first")
    return routes.read_routes(ROUTES)


def text_of(path):
    with open(path) as handle:
        return handle.read()


def elements(path, subckt):
    """Statements of one subcircuit by element name, continuation lines joined."""
    lines, inside = [], subckt is None
    for raw in text_of(path).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
            continue
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = subckt is None
        elif inside:
            lines.append(raw.strip())
    return {line.split()[0].lower(): line.split() for line in lines}


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_filaments_one_mm_apart_ten_um():
    first = filament((0, 0), (1000, 0))
    second = filament((0, 10), (1000, 10))
    assert routes.inductance_ph(first, second) == pytest.approx(861.7, abs=1.0)
    assert routes.inductance_ph(first, second) == pytest.approx(grover_filaments_ph(1000, 10), rel=1e-6)


def test_strip_pair_signed_by_direction():
    # a 96 um strip pair, 2 um wide, 4.2 um centre to centre
    out = bar((0, 0), (0, 96))
    back = bar((4.2, 96), (4.2, 0))
    beside = bar((4.2, 0), (4.2, 96))
    antiparallel = routes.inductance_ph(out, back)
    parallel = routes.inductance_ph(out, beside)
    assert antiparallel == pytest.approx(-parallel, rel=1e-9)
    assert parallel == pytest.approx(grover_filaments_ph(96, 4.2), rel=0.02)
    assert 50 < parallel < 62


def test_self_inductance_is_grovers():
    for length, width in ((20, 2.0), (53.17, 2.2), (96.23, 2.0), (117.08, 2.0), (400, 5.0)):
        strip = bar((0, 0), (length, 0), width)
        assert routes.inductance_ph(strip, strip) == pytest.approx(
            routes.grover_ph(length, width, 3.0), rel=0.02), length


def test_self_inductance_does_not_depend_on_direction():
    strip = bar((10, 10), (60, 60))
    turned = bar((60, 60), (10, 10))
    assert routes.inductance_ph(strip, strip) == pytest.approx(routes.inductance_ph(turned, turned))


def test_crossed_strips_do_not_couple():
    assert routes.inductance_ph(bar((0, 5), (0, 100)), bar((5, 0), (100, 0))) == 0


def test_diagonal_against_brute_force():
    feed = filament((43, 43), (6, 6))
    north = filament((2, 6), (2, 120))
    south = filament((-2, -6), (-2, -120))
    for other in (north, south):
        assert routes.inductance_ph(feed, other) == pytest.approx(brute_force_ph(feed, other), rel=0.01)
    # the feed runs towards the centre, so it opposes the north strip and aids the south one
    assert routes.inductance_ph(feed, north) < 0 < routes.inductance_ph(feed, south)


def test_collinear_strips_end_to_end():
    # 0.1 pH/um ((a+b+g) ln(a+b+g) - (a+g) ln(a+g) - (b+g) ln(b+g) + g ln g)
    a, b, g = 117.0, 96.0, 32.0
    expected = 0.1 * ((a + b + g) * math.log(a + b + g) - (a + g) * math.log(a + g)
                      - (b + g) * math.log(b + g) + g * math.log(g))
    first = filament((0, 0), (0, a))
    second = filament((0, a + g), (0, a + g + b))
    assert routes.inductance_ph(first, second) == pytest.approx(expected, rel=1e-4)
    reversed_second = filament((0, a + g + b), (0, a + g))
    assert routes.inductance_ph(first, reversed_second) == pytest.approx(-expected, rel=1e-4)


def test_resistance_from_sheet_and_skin():
    strip = bar((0, 0), (100, 0))
    squares = 100 / 2.0
    # far below the carrier the whole section carries current
    assert routes.resistance_ohm(strip, 1e3) == pytest.approx(0.011 * squares, rel=1e-9)
    depth = routes.skin_depth_um(strip)
    assert 0.5 < depth < 0.7
    section = 6.0 - (2.0 - 2 * depth) * (3.0 - 2 * depth)
    assert routes.resistance_ohm(strip) == pytest.approx(0.011 * squares * 6.0 / section, rel=1e-9)


# ----------------------------------------------------------------------------
# route list
# ----------------------------------------------------------------------------

GOOD = "".join(f"{name} TopMetal2 n{index} m{index} 0 {10 * index} 100 {10 * index} 2.00 3.00\n"
               for index, name in enumerate(routes.NAMES))


@pytest.mark.parametrize("text, message", [
    (GOOD[:-1], "no newline"),
    (GOOD[:GOOD.index("\n", 40) + 1], "expected"),
    (GOOD.replace("100 0 2.00", "100 0 2.0x"), "non-numeric"),
    (GOOD.replace("TopMetal2", "Metal9", 1), "sheet resistance"),
    (GOOD + GOOD.split("\n")[0] + "\n", "twice"),
    (GOOD.replace(" 3.00\n", "\n", 1), "fields"),
    ("", "empty"),
])
def test_bad_route_list_is_refused(tmp_path, text, message):
    path = tmp_path / "routes.txt"
    path.write_text(text)
    with pytest.raises(RouteError, match=message):
        routes.read_routes(str(path))
    result = subprocess.run([sys.executable, SCRIPT, str(path), "-"], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.strip().split("\n")) == 1


def test_missing_route_list_is_refused(tmp_path):
    with pytest.raises(RouteError, match="not found"):
        routes.read_routes(str(tmp_path / "none.txt"))


# ----------------------------------------------------------------------------
# netlists against the drawing
# ----------------------------------------------------------------------------

def test_route_subcircuit_is_the_drawings():
    expected = routes.subcircuit(read_drawn(), "build/layout/routes.txt")
    assert text_of(SUBCKT) == expected, "spice/routes.spice is stale, run make routes"


def test_every_pair_is_coupled_with_the_drawings_sign():
    drawn = {route.name: route for route in read_drawn()}
    found = elements(SUBCKT, "routes")
    couplings = {name: words for name, words in found.items() if name.startswith("k")}
    assert len(couplings) == 36
    pairs = set()
    for words in couplings.values():
        first, second = drawn[words[1][1:]], drawn[words[2][1:]]
        pairs.add(frozenset((first.name, second.name)))
        value = float(words[3])
        alignment = float(np.dot(first.direction, second.direction))
        if abs(alignment) < 1e-9:
            assert value == 0, words
        else:
            assert math.copysign(1, value) == math.copysign(1, alignment), words
            assert 0 < abs(value) < 1, words
    assert len(pairs) == 36


def test_each_route_runs_between_its_drawn_nodes():
    found = elements(SUBCKT, "routes")
    for route in read_drawn():
        inductor = found[f"l{route.name}"]
        resistor = found[f"r{route.name}"]
        assert inductor[1] == route.node_from and resistor[2] == route.node_to
        assert inductor[2] == resistor[1]
        assert float(inductor[3].rstrip("p")) == pytest.approx(routes.inductance_ph(route, route), abs=0.01)


def test_macro_port_is_the_drawn_lane_pin():
    drawn = {route.name: route for route in read_drawn()}
    top = elements(MACRO, "quadsplit")
    header = [line for line in text_of(MACRO).splitlines() if line.startswith(".subckt quadsplit")][0].split()
    ports = routes.PORTS
    instance = top["xroutes"]
    assert instance[-1] == "routes"
    nets = dict(zip(ports, instance[1:-1]))
    for k in LANES:
        lane = drawn[f"lane{k}"]
        # the lane strip starts at the pin, where the spiral and the port meet
        assert nets[lane.node_from] == f"lane{k}" and f"lane{k}" in header
        assert top[f"xl{k}"][1:3] == [nets[drawn[f"com{k}"].node_to], f"lane{k}"]
        assert nets[lane.node_to] in top["xcore"]
    assert nets["out"] == top["xdrive"][2]


def test_isolation_bench_carries_the_macros_routes_and_spirals():
    top = elements(MACRO, "quadsplit")
    bench = elements(CORE_ISO, None)
    text = text_of(CORE_ISO)
    assert "$ROOT/spice/routes.spice" in text
    assert bench["xroutes"][1:] == top["xroutes"][1:]
    params = dict(re.findall(r"\.param\s+(\w+)=(\S+)", text))
    for k in LANES:
        spiral = dict(word.split("=") for word in top[f"xl{k}"] if "=" in word)["l"]
        name = re.fullmatch(r"l=\{(\w+)\}", bench[f"xl{k}"][-1]).group(1)
        assert params[name] == spiral, f"spiral {k} differs between core_iso and the macro"
        assert bench[f"xl{k}"][1:3] == top[f"xl{k}"][1:3]
