#!/usr/bin/env bash
# usage: model_convergence.sh CORNER OUT
# Runs the model bench at CORNER as signed off, then reruns its decks at half their time-step caps
# and, for the transistor read, at a relative tolerance of 1e-4, and prints the three sets of figures.
set -euo pipefail
corner=$1
out=$(realpath -m "$2")
root=$PWD
rm -rf "$out"
signoff sim signoff/regfile.toml model --corner "$corner" -j 2 --out "$out" > "$out.signoff.log"
base=$out/spec/model/$corner
vdd=$(sed -n "s/^\.param vdd=//p" "$base/header.spice" | tail -n 1)
[ -n "$vdd" ] || { echo "model_convergence: no supply in $base/header.spice" >&2; exit 1; }

# VARIANTS
# Each block deck and the read are copied with one edit. The DC runs have no step to halve.
blocks=(sense_trip read_current bitline replica_trip replica_current replica_bitline read_path)
for variant in half_cap reltol; do
    folder=$base.$variant
    mkdir -p "$folder"
    cp "$base/macro_cells.spice" "$base/header.spice" "$folder/"
    for run in "${blocks[@]}" read; do
        mkdir -p "$folder/$run"
        cp "$out/spice/.spiceinit" "$folder/$run/"
        sed -e "s|$base/header.spice|$folder/header.spice|" "$base/$run/run.sp" > "$folder/$run/run.sp"
    done
done
for run in read_path bitline replica_bitline read; do
    python3 - "$base.half_cap/$run/run.sp" <<'HALF'
import re, sys
path = sys.argv[1]
text = open(path).read()
halved = re.sub(r"(?m)^tran (\S+) (\S+) 0 ([0-9.]+)p( uic)?$",
                lambda m: f"tran {m[1]} {m[2]} 0 {float(m[3]) / 2:g}p{m[4] or ''}", text)
if halved == text:
    sys.exit(f"model_convergence: no capped tran line in {path}")
open(path, "w").write(halved)
HALF
done
sed -i -e 's/^\.option reltol=1e-3 klu$/.option reltol=1e-4 klu/' "$base.reltol/read/run.sp"
if cmp -s "$base/read/run.sp" "$base.reltol/read/run.sp"; then
    echo "model_convergence: the reltol edit changed nothing in $base/read/run.sp" >&2
    exit 1
fi

# RUNS
# The block decks already run at reltol 1e-4, so that variant takes their logs as they are.
for run in "${blocks[@]}"; do
    cp "$base/$run/run.log" "$base.reltol/$run/"
done
for folder in "${blocks[@]/#/$base.half_cap/}" "$base.half_cap/read" "$base.reltol/read"; do
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) &
done
wait

# FIGURES
for folder in "$base" "$base.half_cap" "$base.reltol"; do
    echo "${folder##*/}:"
    (cd "$folder" && bash "$root/benches/model_figures.sh" "$root" "$root/build/stimulus/model_read.inc" "$vdd")
done
