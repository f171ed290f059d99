#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ground_return.sh  S-parameters with the ground return from 0 to 25 pH
# ----------------------------------------------------------------------------

# The sign-off S-parameter bench runs on copies whose return from the
# macro's vss to node 0 is 0, 5, 10, 15, 20 and 25 pH in series with its
# 20 mohm; 0 pH is a 0 V source. 10 pH is the return every bench carries.
# A last case keeps the 10 pH return and feeds vdd from an ideal source
# referred to vss instead of the 1 nH lead, the reference against which the
# macro's decoupling is judged (no RF row moved by more than 0.2 dB). Each
# line of figures is printed with its case, misses too.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

pattern='^lret    vss     vret   10p$'
count="$(grep -cE "$pattern" "$root/benches/sparam.sp" || true)"
[ "$count" = 1 ] || { echo "ground_return.sh: $count return lines in benches/sparam.sp" >&2; exit 1; }

for return_ph in 0 5 10 15 20 25; do
    if [ "$return_ph" = 0 ]; then
        replace='vlret   vss     vret   0'
    else
        replace="lret    vss     vret   ${return_ph}p"
    fi
    mkdir -p "$work/lret_$return_ph"
    {
        echo "HELM-QUADSPLIT S-parameters with a $return_ph pH ground return"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        sed -e '1d' -e "s#\$ROOT#$root#g" -E -e "s/$pattern/$replace/" "$root/benches/sparam.sp"
    } > "$work/lret_$return_ph/sparam.sp"
    grep -qF "$replace" "$work/lret_$return_ph/sparam.sp" \
        || { echo "ground_return.sh: the $return_ph pH return is not in its deck" >&2; exit 1; }
    (cd "$work/lret_$return_ph" && ngspice -b sparam.sp > sparam.log 2>&1) \
        || { tail -20 "$work/lret_$return_ph/sparam.log" >&2; exit 1; }
    "$root/build/venv/bin/python" "$root/scripts/sparam.py" figures "$work/lret_$return_ph/sparam.dat" \
        | sed "s/^/lret_${return_ph}ph_/"
done

# ideal supply referred to vss, 10 pH return
lead='^(vdd     vdds    0      \{vdd\}|lvdd    vdds    vdd    1n)$'
[ "$(grep -cE "$lead" "$root/benches/sparam.sp")" = 2 ] \
    || { echo "ground_return.sh: the supply lead is not in benches/sparam.sp" >&2; exit 1; }
mkdir -p "$work/ideal_supply"
{
    echo "HELM-QUADSPLIT S-parameters with an ideal supply referred to vss"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e "s#\$ROOT#$root#g" -E \
        -e 's/^vdd     vdds    0      \{vdd\}$/vddideal vdd     vss    {vdd}/' \
        -e '/^lvdd    vdds    vdd    1n$/d' "$root/benches/sparam.sp"
} > "$work/ideal_supply/sparam.sp"
grep -q '^vddideal vdd     vss' "$work/ideal_supply/sparam.sp" && ! grep -q '^lvdd ' "$work/ideal_supply/sparam.sp" \
    || { echo "ground_return.sh: the ideal supply is not in its deck" >&2; exit 1; }
(cd "$work/ideal_supply" && ngspice -b sparam.sp > sparam.log 2>&1) \
    || { tail -20 "$work/ideal_supply/sparam.log" >&2; exit 1; }
"$root/build/venv/bin/python" "$root/scripts/sparam.py" figures "$work/ideal_supply/sparam.dat" \
    | sed "s/^/ideal_supply_/"
