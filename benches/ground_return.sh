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
lead='^(vdd     vdds    0      \{vdd\}|lvdd    vdds    vdd    1n)$'
[ "$(grep -cE "$lead" "$root/benches/sparam.sp")" = 2 ] \
    || { echo "ground_return.sh: the supply lead is not in benches/sparam.sp" >&2; exit 1; }

# run NAME TITLE SED-ARGS...: the S-parameter bench edited by SED-ARGS in
# the folder NAME; its deck is left in NAME/sparam.sp for the checks
run() {
    local name="$1" title="$2"
    shift 2
    mkdir -p "$work/$name"
    {
        echo "HELM-QUADSPLIT S-parameters $title"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        sed -e '1d' -e "s#\$ROOT#$root#g" -E "$@" "$root/benches/sparam.sp"
    } > "$work/$name/sparam.sp"
}

# figures NAME: the bench in NAME, its figures printed under NAME_
figures() {
    (cd "$work/$1" && ngspice -b sparam.sp > sparam.log 2>&1) \
        || { tail -20 "$work/$1/sparam.log" >&2; exit 1; }
    "$root/build/venv/bin/python" "$root/scripts/sparam.py" figures "$work/$1/sparam.dat" \
        | sed "s/^/${1}_/"
}

for return_ph in 0 5 10 15 20 25; do
    if [ "$return_ph" = 0 ]; then
        replace='vlret   vss     vret   0'
    else
        replace="lret    vss     vret   ${return_ph}p"
    fi
    run "lret_${return_ph}ph" "with a $return_ph pH ground return" -e "s/$pattern/$replace/"
    grep -qF "$replace" "$work/lret_${return_ph}ph/sparam.sp" \
        || { echo "ground_return.sh: the $return_ph pH return is not in its deck" >&2; exit 1; }
    figures "lret_${return_ph}ph"
done

# ideal supply referred to vss, 10 pH return
run ideal_supply "with an ideal supply referred to vss" \
    -e 's/^vdd     vdds    0      \{vdd\}$/vddideal vdd     vss    {vdd}/' \
    -e '/^lvdd    vdds    vdd    1n$/d'
grep -q '^vddideal vdd     vss' "$work/ideal_supply/sparam.sp" && ! grep -q '^lvdd ' "$work/ideal_supply/sparam.sp" \
    || { echo "ground_return.sh: the ideal supply is not in its deck" >&2; exit 1; }
figures ideal_supply
