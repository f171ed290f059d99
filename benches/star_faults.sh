#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# star_faults.sh  S-parameters with lane 1's star resistor shorted or open
# ----------------------------------------------------------------------------

# The sign-off sweep runs on copies of the drawn core's netlist whose lane 1
# star resistor is replaced by 1 mohm or removed. Neither changes a lane's
# amplitude much, so the self-test cannot see it; the isolation shows it.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

# lane 1's star resistor in the extracted core, nodes in either order: the
# only rppd on a lane
pattern='^X[^ ]* (lane1 [^ ]+|[^ ]+ lane1) vss rppd '
count="$(grep -cE "$pattern" "$SIGNOFF_NETLIST" || true)"
[ "$count" = 1 ] || { echo "star_faults.sh: $count star resistors on lane 1 in $SIGNOFF_NETLIST" >&2; exit 1; }
star="$(grep -E "$pattern" "$SIGNOFF_NETLIST" | awk '{print ($2 == "lane1") ? $3 : $2}')"

for fault in intact short open; do
    case "$fault" in
        intact) replace='&' ;;
        short)  replace="rshort lane1 $star 1m" ;;
        open)   replace='* lane 1 star resistor left open' ;;
    esac
    sed -E "s/$pattern.*$/$replace/" "$SIGNOFF_NETLIST" > "$work/cells_$fault.spice"
    [ "$fault" = intact ] || ! grep -qE "$pattern" "$work/cells_$fault.spice" \
        || { echo "star_faults.sh: lane 1 star resistor still in the $fault copy" >&2; exit 1; }

    mkdir -p "$work/$fault"
    {
        echo "HELM-QUADSPLIT S-parameters, lane 1 star resistor $fault"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $work/cells_$fault.spice"
        sed -e '1d' -e "s#\$ROOT#$root#g" "$root/benches/sparam.sp"
    } > "$work/$fault/sparam.sp"
    (cd "$work/$fault" && ngspice -b sparam.sp > sparam.log 2>&1) \
        || { tail -20 "$work/$fault/sparam.log" >&2; exit 1; }
    build/venv/bin/python scripts/sparam.py figures "$work/$fault/sparam.dat" | sed "s/^/${fault}_/"
done
