#!/usr/bin/env bash
# usage: datasheet.sh OUT
# The datasheet's figures at every corner that no row gives: energy a cycle, write time and droop
# at each corner, leakage with the clock stopped, and the shortest cycle period that still writes
# and reads right. Six runs at a time, one thread each.
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
corners=(tt ss ff sf fs)
periods=(4.0 3.5 3.0)
rm -rf "$out"
mkdir -p "$out"

# SIGNOFF BENCHES
bench() {
    local name=$1 corner=$2
    # signoff sim exits 1 on a missed row, so the figure line decides
    signoff sim signoff/regfile.toml "$name" --corner "$corner" --samples 0 -j 1 --out "$out/${name}_$corner" \
        > "$out/${name}_$corner.log" 2>&1 || true
    grep -qE "^$name $corner( [^:]*)?: " "$out/${name}_$corner.log" || { echo "datasheet: $name at $corner failed" >&2; return 1; }
}
export -f bench
export out
for corner in "${corners[@]}"; do
    for name in model power write droop; do
        echo "$name $corner"
    done
done | xargs -P 6 -L 1 bash -c 'bench "$0" "$1"'

bash "$root/benches/records/datasheet_runs.sh" "$out"
bash "$root/benches/records/datasheet_table.sh" "$out"
