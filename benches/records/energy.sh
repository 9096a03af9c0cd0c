#!/usr/bin/env bash
# usage: energy.sh OUT
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
rm -rf "$out"
mkdir -p "$out"

# TREE
echo "commit: $(git -C "$root" log -1 --oneline)"
changes=$(git -C "$root" status --short netlist)
echo "netlist changes: ${changes:-none}"

# POWER BENCH
# signoff sim exits 1 on a missed row, so the figure line decides
started=$(date +%s)
signoff sim signoff/regfile.toml power --corner tt --out "$out/power" > "$out/power.log" 2>&1 || true
bench_mw=$(sed -n 's/^power tt: .*supply_mw=\([^,]*\).*$/\1/p' "$out/power.log")
[ -n "$bench_mw" ] || { echo "energy: the power bench failed, see $out/power.log" >&2; exit 1; }
echo "power bench: $bench_mw mW in $(( $(date +%s) - started )) s"
base=$out/power/spec/power/tt
vdd=$(sed -n 's/^\.param vdd=//p' "$base/run.sp" | tail -n 1)
[ -n "$vdd" ] || { echo "energy: no supply in $base/run.sp" >&2; exit 1; }

# SPLIT COPY
folder=$out/split
mkdir -p "$folder"
cp "$base/cells.spice" "$out/power/spice/.spiceinit" "$folder/"
PYTHONPATH=python python3 -m regfile.energy split "$base/run.sp" "$folder/run.sp"
started=$(date +%s)
(cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "energy: ngspice failed, see $folder/run.log" >&2; exit 1; }
if grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$folder/run.log"; then
    echo "energy: the split run failed, see $folder/run.log" >&2
    exit 1
fi
echo "split run: $(( $(date +%s) - started )) s"

# TABLE
period=$(sed -n 's/^\* period \([0-9.]*\) ns$/\1/p' build/stimulus/power.inc)
PYTHONPATH=python python3 -m regfile.energy table "$folder/energy.txt" "$vdd" "$period" "$bench_mw"
