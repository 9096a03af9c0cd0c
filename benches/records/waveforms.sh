#!/usr/bin/env bash
# usage: waveforms.sh CORNER OUT
# Runs the model bench at CORNER, then its three-cycle transistor read again with the read and
# write nets of bit 0 saved, for the datasheet's cycle plot.
set -euo pipefail
corner=$1
out=$2
rm -rf "$out"
signoff sim signoff/regfile.toml model --corner "$corner" -j 2 --out "$out" > "$out.signoff.log"
base=$out/spec/model/$corner
nets="v(clk) v(xdut.rwl0_9) v(xdut.rwl1_9) v(xdut.rbl0_0) v(xdut.rbl1_0) v(xdut.sae)
v(rd0_0) v(rd1_0) v(xdut.wwl12) v(xdut.wbl0) v(xdut.wblb0) v(xdut.xarray.xcol0.xcell12_q)"
nets=$(echo $nets)

# SAVED NETS
mkdir -p "$base/waves"
cp "$out/spice/.spiceinit" "$base/waves/"
sed -e "s|^\.control$|.save $nets\n.control|" \
    -e "s|^\.endc$|wrdata waves.txt $nets\n.endc|" "$base/read/run.sp" > "$base/waves/run.sp"
grep -q '^wrdata waves.txt' "$base/waves/run.sp" || { echo "waveforms: no .endc in $base/read/run.sp" >&2; exit 1; }
(cd "$base/waves" && ngspice -b run.sp > run.log 2>&1)
if grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$base/waves/run.log"; then
    echo "waveforms: the run failed, see $base/waves/run.log" >&2
    exit 1
fi
echo "$base/waves/waves.txt"
