#!/usr/bin/env bash
# usage: bist.sh, as a signoff command bench from the project's root
set -euo pipefail
[ -n "${SIGNOFF_DIR:-}" ] || { echo "bist: SIGNOFF_DIR is not set" >&2; exit 1; }
out=$SIGNOFF_DIR
mkdir -p "$out"

# COMPILE
if ! iverilog -g2012 -o "$out/bist.vvp" rtl/march_c.sv model/regfile.sv benches/bist/bist_tb.sv \
        > "$out/compile.log" 2>&1; then
    echo "bist: the compile failed, see $out/compile.log" >&2
    cat "$out/compile.log" >&2
    exit 1
fi

# RUNS
# A good memory, then two cells held by the testbench, away from the first and last address.
failures=0
run() {
    local name=$1 log=$out/$1.log result
    shift
    if ! timeout 300 vvp -n "$out/bist.vvp" "$@" > "$log" 2>&1; then
        echo "bist: the $name run failed, see $log" >&2
        exit 1
    fi
    result=$(sed -n 's/^bist_tb result: \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$result" ]; then
        echo "bist: the $name run gave no result, see $log" >&2
        exit 1
    fi
    grep '^bist_tb: ' "$log" | sed "s/^bist_tb: /bist: $name: /" || true
    failures=$((failures + result))
}

run good
run stuck_9_5_at_1 +stuck_address=9 +stuck_bit=5 +stuck_value=1
run stuck_6_12_at_0 +stuck_address=6 +stuck_bit=12 +stuck_value=0

echo "failures = $failures"
