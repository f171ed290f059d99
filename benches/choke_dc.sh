#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# choke_dc.sh  collector peak against the choke's DC resistance, and the
#              S-parameters with the branch inductors 5 percent off
# ----------------------------------------------------------------------------

# choke: the overdrive bench on copies of the top level whose 1 nH choke
#        has 0.5, 1, 1.5, 2 and 3 ohm at DC (1.5 ohm is the model's own).
# spread: the S-parameter bench on copies whose four branch spirals are
#        all 5 percent under or over their own values; the drawn routes stay.
# Each line of figures is printed with its case, misses too.

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
mode="${1:?usage: choke_dc.sh choke|spread}"

choke='^(xlck   col   feed  vss  ind  l=1n)$'
spiral='^xl[1-4] .* ind  l=[0-9.]+p$'

# run DECK NAME FILTER: the bench on a copy of quadsplit.spice passed through FILTER
run() {
    local deck="$1" name="$2" edit="$3" folder="$work/$2"
    mkdir -p "$folder"
    cp "$root/spice/inductor.spice" "$root/spice/routes.spice" "$folder/"
    eval "$edit" < "$root/spice/quadsplit.spice" > "$folder/quadsplit.spice"
    if cmp -s "$root/spice/quadsplit.spice" "$folder/quadsplit.spice"; then
        echo "choke_dc.sh: $name changed nothing in quadsplit.spice" >&2
        exit 1
    fi
    {
        echo "HELM-QUADSPLIT $deck, case $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        [ -z "${SIGNOFF_PIN_DBM:-}" ] || echo ".param pin_dbm=$SIGNOFF_PIN_DBM"
        sed -e '1d' \
            -e "s#\$ROOT/spice/quadsplit.spice#$folder/quadsplit.spice#" \
            -e "s#\$ROOT#$root#g" \
            "$root/benches/$deck.sp"
    } > "$folder/$deck.sp"
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
        || { tail -20 "$folder/$deck.log" >&2; exit 1; }
}

case "$mode" in
    choke)
        : "${SIGNOFF_PIN_DBM:?SIGNOFF_PIN_DBM is not set}"
        for ohm in 0.5 1 1.5 2 3; do
            name="rdc_${ohm/./p}"
            run overdrive "$name" "sed -E 's/$choke/\\1 rdcnh=$ohm/'"
            grep -qE "^xlck .* rdcnh=$ohm\$" "$work/$name/quadsplit.spice" \
                || { echo "choke_dc.sh: the choke's $ohm ohm is not in its copy" >&2; exit 1; }
            peak="$(awk 'tolower($1) == "coll_peak_v" {print $3}' "$work/$name/overdrive.log")"
            [ -n "$peak" ] || { echo "choke_dc.sh: no coll_peak_v in $name" >&2; exit 1; }
            echo "${name}_coll_peak_v = $peak"
        done
        ;;
    spread)
        for case_ in under:0.95 over:1.05; do
            name="${case_%%:*}"
            scale="${case_#*:}"
            run sparam "l_$name" "awk -v scale=$scale '/$spiral/ {
                value = substr(\$NF, 3, length(\$NF) - 3) * scale
                sub(/l=[0-9.]+p\$/, sprintf(\"l=%.2fp\", value)) } { print }'"
            [ "$(diff "$root/spice/quadsplit.spice" "$work/l_$name/quadsplit.spice" | grep -cE '^> xl[1-4] ')" = 4 ] \
                || { echo "choke_dc.sh: the four spirals are not scaled by $scale in l_$name" >&2; exit 1; }
            grep -E '^xl[1-4] ' "$work/l_$name/quadsplit.spice" | sed "s/^/# l_${name}: /"
            "$root/build/venv/bin/python" "$root/scripts/sparam.py" figures "$work/l_$name/sparam.dat" \
                | sed "s/^/l_${name}_/"
        done
        ;;
    *)
        echo "choke_dc.sh: unknown mode $mode" >&2
        exit 1
        ;;
esac
