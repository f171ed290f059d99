#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pin_faults.sh  self-test with ith absent or reversed, or ibias absent
# ----------------------------------------------------------------------------

# Each case is the whole-circuit bench with one bench current changed. The
# dummy check must leave test_pass at 0000 with test_done high; an absent ith
# is reported as caught or missed.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

run_case() {
    local name="$1" ith="$2" ibias="$3"
    mkdir -p "$work/$name"
    {
        echo "HELM-QUADSPLIT self-test with $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".param pin_dbm=-10"
        sed -e '1d' \
            -e "s#^\.param ith=.*#.param ith=$ith#" \
            -e "s#^\.param ibias=.*#.param ibias=$ibias#" \
            -e "s#\$ROOT#$root#g" \
            "$root/benches/whole.sp"
    } > "$work/$name/run.sp"
    (cd "$work/$name" && ngspice -b run.sp > run.log 2>&1) || { tail -20 "$work/$name/run.log" >&2; exit 1; }
    SIGNOFF_DIR="$work/$name" "$root/build/venv/bin/python" "$root/scripts/lane_gain.py" \
        --pin-dbm -10 --window 38e-9:44e-9 > "$work/$name/figures.txt"
    sed -n "s/^\(test_pass\|test_done\) = /${name}_\1 = /p" "$work/$name/figures.txt"
}

run_case ith_absent   0     1.4m
run_case ith_reversed -25u  1.4m
run_case ibias_absent 25u   0
