# ----------------------------------------------------------------------------
# test_routes.py  drawn route inductances against the netlists that carry them
# ----------------------------------------------------------------------------

# layout/core.py prints every RF route of the drawn core that is 20 um or
# longer into build/layout/routes.txt, as: name layer length_um width_um
# inductance_pH. Each one must be a series element of that value in the
# macro netlist and in the core's isolation bench, so these tests read the
# file that `make layout` wrote and the two decks.

import math
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROUTES = os.path.join(ROOT, "build", "layout", "routes.txt")
MACRO = os.path.join(ROOT, "spice", "quadsplit.spice")
CORE_ISO = os.path.join(ROOT, "benches", "core_iso.sp")
THICKNESS_UM = {"TopMetal2": 3.0}
LANES = range(1, 5)


def grover_ph(length, width, thickness):
    """Straight bar: L = 0.2 nH/mm l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)."""
    l_cm = length * 1e-4
    return 2000.0 * l_cm * (math.log(2 * length / (width + thickness)) + 0.5
                            + 0.2235 * (width + thickness) / length)


def read_routes():
    if not os.path.isfile(ROUTES):
        pytest.fail(f"{ROUTES} not found, run make layout first")
    routes = {}
    for number, line in enumerate(open(ROUTES), start=1):
        fields = line.split()
        if len(fields) != 5:
            pytest.fail(f"routes.txt line {number} has {len(fields)} fields: {line!r}")
        name, layer, length, width, inductance = fields
        routes[name] = (layer, float(length), float(width), float(inductance))
    expected = {f"com{k}" for k in LANES} | {f"lane{k}" for k in LANES} | {"feed"}
    if set(routes) != expected:
        pytest.fail(f"routes.txt names {sorted(routes)}, expected {sorted(expected)}")
    return routes


def picohenry(text):
    match = re.fullmatch(r"([0-9.]+)p", text)
    assert match, f"'{text}' is not a value in pH"
    return float(match.group(1))


def statements(path):
    lines = [line for line in open(path) if line.strip() and not line.startswith("*")]
    return {line.split()[0]: line.split() for line in lines}


def test_route_inductance_is_grovers():
    for name, (layer, length, width, inductance) in read_routes().items():
        assert inductance == pytest.approx(grover_ph(length, width, THICKNESS_UM[layer]), abs=0.06), name


def test_macro_carries_each_lanes_own_routes():
    routes = read_routes()
    found = statements(MACRO)
    text = open(MACRO).read()
    for k in LANES:
        params = dict(word.split("=") for word in found[f"xl{k}"] if "=" in word)
        assert picohenry(params["lcom"]) == pytest.approx(routes[f"com{k}"][3], abs=0.05)
        assert picohenry(params["llane"]) == pytest.approx(routes[f"lane{k}"][3], abs=0.05)
        for route in (f"com{k}", f"lane{k}"):
            assert f"{routes[route][1]:.2f} um" in text, f"no comment names {route}'s length"
    assert found["lfeed"][1:3] == ["out", "com"]
    assert picohenry(found["lfeed"][3]) == pytest.approx(routes["feed"][3], abs=0.05)
    assert f"{routes['feed'][1]:.2f} um x {routes['feed'][2]:.1f} um" in text


def test_isolation_bench_carries_the_same_routes():
    routes = read_routes()
    found = statements(CORE_ISO)
    params = {}
    for line in open(CORE_ISO):
        match = re.match(r"\.param\s+(\w+)=(\S+)", line)
        if match:
            params[match.group(1)] = match.group(2)
    for k in LANES:
        assert picohenry(params["lcom"]) == pytest.approx(routes[f"com{k}"][3], abs=0.05)
        assert picohenry(params["llane"]) == pytest.approx(routes[f"lane{k}"][3], abs=0.05)
        assert found[f"lc{k}"][3] == "{lcom}" and found[f"ll{k}"][3] == "{llane}"
    macro = dict(word.split("=") for word in statements(MACRO)["xl1"] if "=" in word)
    assert params["lbranch"] == macro["l"], "the spiral differs between core_iso and the macro"
