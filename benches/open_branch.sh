#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# open_branch.sh  self-test of a macro with lane 4's branch open
# ----------------------------------------------------------------------------

# The whole-circuit bench runs on a copy of the top level whose lane 4
# inductor is removed. Lane 4 is then fed only through the star resistors,
# and the self-test at the tester's input level must report it failed.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_PIN_DBM:?SIGNOFF_PIN_DBM is not set}"

# top level with branch 4 open
cp "$root/spice/inductor.spice" "$root/spice/routes.spice" "$work/"
sed 's/^xl4 .*$/* lane 4 branch left open/' "$root/spice/quadsplit.spice" > "$work/quadsplit.spice"
grep -q '^\* lane 4 branch left open' "$work/quadsplit.spice" || { echo "open_branch.sh: lane 4 inductor not found" >&2; exit 1; }

# deck: the signoff header and cells, then the whole-circuit bench
{
    echo "HELM-QUADSPLIT self-test with lane 4's branch open"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".param pin_dbm=$SIGNOFF_PIN_DBM"
    sed -e '1d' \
        -e "s#\$ROOT/spice/quadsplit.spice#$work/quadsplit.spice#" \
        -e "s#\$ROOT#$root#g" \
        "$root/benches/whole.sp"
} > "$work/open_branch.sp"

cd "$work"
ngspice -b open_branch.sp > open_branch.log 2>&1 || { tail -20 open_branch.log >&2; exit 1; }
[ -s whole.dat ] || { echo "open_branch.sh: no whole.dat written" >&2; exit 1; }

cd "$root"
build/venv/bin/python scripts/lane_gain.py --window 44e-9:50e-9
