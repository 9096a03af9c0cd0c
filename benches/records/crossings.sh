#!/usr/bin/env bash
# usage: crossings.sh OUT
# Each block's shortest bench at the crossings that the ranges allow: slow and cold, and fast and
# hot at the lowest supply, for both fast NMOS corners.
set -uo pipefail
out=$1
rm -rf "$out"
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"

# CROSSINGS
# name process vdd temp
crossings=(
    "slow_cold ss 1.08 -40"
    "fast_hot ff 1.08 125"
    "fast_nmos_hot fs 1.08 125"
)

# SIGNOFF BENCHES
# Each crossing runs in the background and writes its own summary, which is read at the end.
for crossing in "${crossings[@]}"; do
    read -r name process vdd temp <<< "$crossing"
    for bench in snm write droop control cycle; do
        echo "== $bench at $name ($process, $vdd V, $temp C)"
        signoff sim signoff/regfile.toml "$bench" --corner "$process" --at "temp=$temp" --at "vdd=$vdd" \
            --samples 0 -j 1 --out "$out/$name/$bench" > "$out/$name.$bench.log" 2>&1 || echo "run failed"
        grep -E '^(snm|write|droop|control|cycle) |^row ' "$out/$name.$bench.log" || echo "no figures"
    done > "$out/$name.summary.log" 2>&1 &
done
wait

# BLOCK BENCHES
# These decks name their corner in their first lines and include the cells two folders up, so
# each copy runs two folders below the project's root.
for crossing in "${crossings[@]}"; do
    read -r name process vdd temp <<< "$crossing"
    for bench in decoder flop write_driver; do
        folder=build/crossings_${name}_$bench
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$out/.spiceinit" "$folder/"
        sed -e "s/^\.lib cornerMOSlv\.lib mos_ss$/.lib cornerMOSlv.lib mos_$process/" \
            -e "s/^\.param vdd=1\.08$/.param vdd=$vdd/" -e "s/^\.temp 125$/.temp $temp/" \
            "benches/blocks/$bench.sp" > "$folder/$bench.sp"
        if ! grep -q "mos_$process\$" "$folder/$bench.sp" || ! grep -q "^\.temp $temp\$" "$folder/$bench.sp"; then
            echo "crossings: the corner lines of $bench.sp were not found, no figures"
            continue
        fi
        echo "== $bench at $name ($process, $vdd V, $temp C)"
        (cd "$folder" && PDK=ihp-sg13g2 ngspice -b "$bench.sp" > run.log 2>&1) || echo "run failed"
        grep -E '^[a-z_]+ = ' "$folder/run.log" || echo "no figures"
    done > "$out/$name.blocks.log" 2>&1 &
done
wait

# SUMMARY
cat "$out"/*.summary.log "$out"/*.blocks.log
! grep -qE "no figures|run failed" "$out"/*.summary.log "$out"/*.blocks.log
