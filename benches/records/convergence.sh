#!/usr/bin/env bash
# usage: convergence.sh CORNER OUT
# Runs the cycle bench at CORNER as signed off, then again at half its time-step cap and at a
# relative tolerance of 1e-4, and prints the three sets of figures.
set -euo pipefail
corner=$1
out=$2
rm -rf "$out"
signoff sim signoff/regfile.toml cycle --corner "$corner" -j 2 --out "$out" > "$out.signoff.log"
base=$out/spec/cycle/$corner
vdd=$(sed -n "s/^\.param vdd=//p" "$base/run.sp" | tail -n 1)

# VARIANTS
declare -A edits=(
    [half_cap]='s/^\( *tran [^ ]* [^ ]*\) 0 20p uic$/\1 0 10p uic/; s/^\( *tran [^ ]* [^ ]*\) 0 40p uic$/\1 0 20p uic/'
    [reltol]='s/^\.option reltol=1e-3 klu$/.option reltol=1e-4 klu/'
)
for variant in half_cap reltol; do
    folder=$base.$variant
    mkdir -p "$folder"
    cp "$base/cells.spice" "$out/spice/.spiceinit" "$folder/"
    sed -e "${edits[$variant]}" "$base/run.sp" > "$folder/run.sp"
    if cmp -s "$base/run.sp" "$folder/run.sp"; then
        echo "convergence: the $variant edit changed nothing in $base/run.sp" >&2
        exit 1
    fi
done
for variant in half_cap reltol; do
    (cd "$base.$variant" && ngspice -b run.sp > run.log 2>&1) &
done
wait

# FIGURES
for folder in "$base" "$base.half_cap" "$base.reltol"; do
    echo "${folder##*/}:"
    PYTHONPATH=python python3 -m regfile.readout cycle build/stimulus/cycle.inc "$folder" "$vdd"
done
