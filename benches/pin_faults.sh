#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pin_faults.sh  self-test with ith or ibias wrong or absent
# ----------------------------------------------------------------------------

# Each case is the whole-circuit bench with one bench source changed. The
# threshold comes from the bias block's generator and ith only trims it
# (1 mV for each 0.15 V), so an absent ith, an ith at vdd or a reversed ith
# moves the threshold by a few millivolts and the run still decides. An
# absent ibias must leave test_pass at 0000 with test_done high through the
# dummy check. Every case's pattern is printed.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

run_case() {
    local name="$1" ith="$2" ibias="$3"
    local ith_line="vith    iths    0      $ith"
    [ "$ith" = open ] && ith_line="* ith left open"
    mkdir -p "$work/$name"
    {
        echo "HELM-QUADSPLIT self-test with $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".param pin_dbm=-10"
        sed -e '1d' \
            -e "s#^vith    iths    0      {vith}#$ith_line#" \
            -e "s#^\.param ibias=.*#.param ibias=$ibias#" \
            -e "s#\$ROOT#$root#g" \
            "$root/benches/whole.sp"
    } > "$work/$name/run.sp"
    grep -q "^$ith_line\$" "$work/$name/run.sp" || { echo "pin_faults.sh: ith source not found in whole.sp" >&2; exit 1; }
    (cd "$work/$name" && ngspice -b run.sp > run.log 2>&1) || { tail -20 "$work/$name/run.log" >&2; exit 1; }
    SIGNOFF_DIR="$work/$name" "$root/build/venv/bin/python" "$root/scripts/lane_gain.py" \
        --pin-dbm -10 --window 44e-9:50e-9 > "$work/$name/figures.txt"
    sed -n "s/^\(test_pass\|test_done\) = /${name}_\1 = /p" "$work/$name/figures.txt"
}

run_case ith_absent   open    1.4m
run_case ith_reversed -0.41   1.4m
run_case ith_at_vdd   {vdd}   1.4m
run_case ibias_absent 0.41    0
