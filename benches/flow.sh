#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  sequencer through the stock OpenROAD flow, with its slack and DRC
# ----------------------------------------------------------------------------

# Runs OpenROAD-flow-scripts on rtl/selftest_seq.sv with flow/config.mk, metal
# fill included, then the flow's KLayout DRC, then flow/report.tcl once for
# each Liberty corner. Prints "name = number" lines; worst_slack_ns and
# violations are judged.

set -u -o pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work" && work="$(cd "$work" && pwd)"

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# one flow variable, as the flow's make sees it
flow_var() {
    "${flow[@]}" -s "print-$1" 2>/dev/null | sed -n "s/^$1: *//p" | sed 's/ *$//'
}

results="$(flow_var RESULTS_DIR)"
reports="$(flow_var REPORTS_DIR)"
logs="$(flow_var LOG_DIR)"
slow_libs="$(flow_var SLOW_LIB_FILES)"
fast_libs="$(flow_var FAST_LIB_FILES)"
openroad="$(flow_var OPENROAD_EXE)"
[ -n "$results" ] && [ -n "$reports" ] && [ -n "$logs" ] || fail "the flow's make gave no results, reports or logs folder"
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || fail "the flow's make gave no slow or fast Liberty files"
[ -x "$openroad" ] || fail "the flow's OpenROAD ($openroad) is not there"

# a fresh run: the flow's make would keep steps older than a changed setting
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# the last error line of a log, else its last line, for a one-line reason
last_error() {
    { grep -E 'ERROR|Error|error:' "$1" || tail -n 1 "$1"; } | tail -n 1 | cut -c1-200
}

# ----------------------------------------------------------------------------
# flow and DRC
# ----------------------------------------------------------------------------

/usr/bin/time -f '%e %U %S' -o "$work/flow.time" "${flow[@]}" finish > "$work/flow.log" 2>&1 \
    || fail "the flow stopped ($(last_error "$work/flow.log")); log: $work/flow.log"
/usr/bin/time -f '%e %U %S' -o "$work/drc.time" "${flow[@]}" drc > "$work/drc.log" 2>&1 \
    || fail "the flow's KLayout DRC stopped ($(last_error "$work/drc.log")); log: $work/drc.log"

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$logs/5_2_route.json" "$logs/6_report.json" "$reports/6_drc.lyrdb"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done
# the detailed router leaves its report empty when it ends clean
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"

# ----------------------------------------------------------------------------
# timing, one Liberty corner at a time
# ----------------------------------------------------------------------------

for corner in slow fast; do
    libs="$slow_libs"
    [ "$corner" = fast ] && libs="$fast_libs"
    SEQ_CORNER="$corner" SEQ_LIB_FILES="$libs" SEQ_RESULTS="$results" SEQ_SDC_FILE="$root/flow/constraint.sdc" \
        "$openroad" -no_init -exit "$root/flow/report.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "report.tcl failed at the $corner corner ($(last_error "$work/timing_$corner.log"))"
done

# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

# Routing DRC and antennas from the router's metrics, checked against its
# report; KLayout's findings by rule, density rules included. The global
# Activ rules (AFil.g/g1, AFil.g2/g3) are printed apart as chip_density_rules
# and not counted in violations, because the flow's fill draws metal only, on
# the LEF's routing layers, and Activ fill is left to the chip. Each layer's
# density after fill is printed from the final GDS.
"$root/build/venv/bin/python" - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" \
          "$logs/6_report.json" "$results/6_final.gds" "$work/flow.time" "$work/drc.time" \
          "$work"/timing_{slow,fast}.log > "$work/figures.txt" <<'EOF' || exit 1
import json, re, sys
import xml.etree.ElementTree as ET
import klayout.db as kdb

route_json, route_rpt, lyrdb, final_json, final_gds, flow_time, drc_time, *timing = sys.argv[1:]

def die(why):
    print(f"flow.sh: {why}", file=sys.stderr)
    sys.exit(1)

# any unread file or unparsed figure ends the bench with one line
sys.excepthook = lambda kind, value, trace: die(f"{kind.__name__}: {value}")

def metric(data, key, path):
    if key not in data:
        die(f"{path} has no {key}")
    return data[key]

route = json.load(open(route_json))
route_drc = int(metric(route, "detailedroute__route__drc_errors", route_json))
ant_nets = int(metric(route, "detailedroute__antenna__violating__nets", route_json))
ant_pins = int(metric(route, "detailedroute__antenna__violating__pins", route_json))

kinds = re.findall(r"^\s*violation type:\s*(.+?)\s*$", open(route_rpt).read(), re.M)
if len(kinds) != route_drc:
    die(f"{route_rpt} lists {len(kinds)} violations against the router's {route_drc}")

# every density rule of the deck must have run
density_rules = ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d"] \
    + [f"M{n}.j/k" for n in range(1, 6)] + [f"M{n}Fil.h/k" for n in range(1, 6)]
chip_rules = re.compile(r"^AFil\.g")
klayout, chip = {}, {}
root = ET.parse(lyrdb).getroot()
if root.tag != "report-database":
    die(f"{lyrdb} is no KLayout report")
categories = root.find("categories")
if categories is None:
    die(f"{lyrdb} lists no rules")
ran = {(c.findtext("name") or "").strip().strip("'") for c in categories.iter("category")}
missing = [rule for rule in density_rules if rule not in ran]
if missing:
    die(f"{lyrdb} has no {', '.join(missing)}: the deck ran without its density rules")
for item in root.iter("item"):
    rule = (item.findtext("category") or "").strip().strip("'")
    if not rule:
        die(f"{lyrdb} has an item with no rule")
    table = chip if chip_rules.match(rule) else klayout
    table[rule] = table.get(rule, 0) + 1

figures = {}
for log in timing:
    for line in open(log):
        m = re.match(r"^([a-z_]+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
slacks = {}
for corner in ("slow", "fast"):
    for key in ("setup", "hold"):
        name = f"{key}_slack_{corner}_ns"
        if name not in figures:
            die(f"the {corner} timing report printed no {name}")
        if abs(figures[name]) > 100:
            die(f"{name} = {figures[name]} is no path's slack")
        slacks[name] = figures[name]
    if figures.get(f"endpoints_{corner}", 0) < 1:
        die(f"the {corner} timing report timed no endpoint")

# layer density over the die, drawn and fill together, less slits
layout = kdb.Layout()
layout.read(final_gds)
top = layout.top_cell()
die_box = kdb.Region(top.bbox())
density = {}
for name, number in [("activ", 1), ("gatpoly", 5), ("metal1", 8), ("metal2", 10), ("metal3", 30),
                     ("metal4", 50), ("metal5", 67), ("topmetal1", 126), ("topmetal2", 134)]:
    region = kdb.Region()
    for datatype in (0, 22):
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += kdb.Region(top.begin_shapes_rec(index))
    slit = layout.find_layer(number, 24)
    if slit is not None:
        region -= kdb.Region(top.begin_shapes_rec(slit))
    density[name] = 100 * (region.merged() & die_box).area() / die_box.area()
if density["metal1"] <= 0:
    die(f"{final_gds} holds no Metal1")

final = json.load(open(final_json))
cells = int(metric(final, "finish__design__instance__count__stdcell", final_json))
area = float(metric(final, "finish__design__instance__area__stdcell", final_json))
die_area = float(metric(final, "finish__design__die__area", final_json))

times = []
for path in (flow_time, drc_time):
    numbers = open(path).read().split()[-3:]
    if len(numbers) != 3:
        die(f"{path} holds no wall, user and system times")
    times.append([float(n) for n in numbers])

electrical = sum(int(v) for k, v in figures.items()
                 if re.match(r"(slew|cap|fanout)_violations_", k))

print(f"worst_slack_ns = {min(slacks.values()):.4f}")
print(f"violations = {route_drc + ant_nets + sum(klayout.values())}")
for name, value in slacks.items():
    print(f"{name} = {value:.4f}")
print(f"route_drc = {route_drc}")
for kind in sorted(set(kinds)):
    print(f"route_drc_{re.sub(r'[^a-z0-9]+', '_', kind.lower()).strip('_')} = {kinds.count(kind)}")
print(f"antenna_nets = {ant_nets}")
print(f"antenna_pins = {ant_pins}")
print(f"klayout_drc = {sum(klayout.values())}")
for rule, count in sorted(klayout.items()):
    print(f"klayout_drc_{re.sub(r'[^a-z0-9]+', '_', rule.lower()).strip('_')} = {count}")
print(f"chip_density_rules = {sum(chip.values())}")
for rule, count in sorted(chip.items()):
    print(f"chip_density_{re.sub(r'[^a-z0-9]+', '_', rule.lower()).strip('_')} = {count}")
for name, value in density.items():
    print(f"density_{name}_pct = {value:.1f}")
print(f"electrical_violations = {electrical}")
print(f"cells = {cells}")
print(f"cell_area_um2 = {area:.1f}")
print(f"die_area_um2 = {die_area:.1f}")
print(f"flow_wall_s = {sum(t[0] for t in times):.1f}")
print(f"flow_cpu_s = {sum(t[1] + t[2] for t in times):.1f}")
EOF

cat "$work/figures.txt"
