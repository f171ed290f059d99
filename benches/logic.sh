#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh  sequencer logic and reset benches in Icarus
# ----------------------------------------------------------------------------

set -u -o pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
rtl="$root/rtl/selftest_seq.sv"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

# build and run one bench, keeping its log
run_bench() {
    local name="$1"
    iverilog -g2012 -s "$name" -o "$work/$name.vvp" "$root/benches/$name.sv" "$rtl" \
        > "$work/$name.build.log" 2>&1 || { cat "$work/$name.build.log" >&2; fail "$name does not build"; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { cat "$work/$name.log" >&2; fail "$name did not run"; }
    grep -q 'finish called' "$work/$name.log" || fail "$name stopped before its end"
}

# the last count a bench printed, or nothing
count() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

run_bench logic_tb
run_bench logic_reset_tb

failures="$(count failures "$work/logic_tb.log")"
unknown="$(count unknown_outputs "$work/logic_reset_tb.log")"
[ -n "$failures" ] || fail "logic_tb printed no failure count"
[ -n "$unknown" ]  || fail "logic_reset_tb printed no unknown-output count"

grep '^MISMATCH' "$work/logic_tb.log" | head -n 20 >&2
grep '^UNKNOWN' "$work/logic_reset_tb.log" | head -n 20 >&2

echo "failures = $failures"
echo "unknown_outputs = $unknown"
