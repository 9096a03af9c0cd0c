#!/usr/bin/env bash
# usage: bist_reset.sh, as a signoff command bench from the project's root
set -euo pipefail
[ -n "${SIGNOFF_DIR:-}" ] || { echo "bist_reset: SIGNOFF_DIR is not set" >&2; exit 1; }
out=$SIGNOFF_DIR
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/reset.vvp" rtl/march_c.sv benches/bist/reset_tb.sv > "$out/compile.log" 2>&1; then
    echo "bist_reset: the compile failed, see $out/compile.log" >&2
    cat "$out/compile.log" >&2
    exit 1
fi
if ! timeout 300 vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1; then
    echo "bist_reset: the run failed, see $out/reset.log" >&2
    exit 1
fi

unknown=$(sed -n 's/^reset_tb result: \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
if [ -z "$unknown" ]; then
    echo "bist_reset: the run gave no result, see $out/reset.log" >&2
    exit 1
fi
grep '^reset_tb: ' "$out/reset.log" | sed 's/^reset_tb: /bist_reset: /' || true
echo "unknown_outputs = $unknown"
