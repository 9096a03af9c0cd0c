#!/usr/bin/env bash
# usage: half_cap.sh OUT BENCH CORNER [SIGNOFF ARGUMENT...], from the project's root after make all
# Runs BENCH at CORNER as signed off and again in a copy of the project whose whole-macro decks
# have every time-step cap halved, and prints the figures of both.
set -euo pipefail
out=$(realpath -m "$1")
bench=$2
corner=$3
shift 3
root=$PWD
rm -rf "$out"
mkdir -p "$out"

# HALVED COPY
# 40 ps becomes 20 ps and the 20 ps of the 0.95 V point becomes 10 ps, in that order.
copy=$out/tree
mkdir -p "$copy"
git ls-files -z | rsync -a --from0 --files-from=- ./ "$copy/"
halve='s/^\( *tran [^ ]* [^ ]*\) 0 20p uic$/\1 0 10p uic/; s/^\( *tran [^ ]* [^ ]*\) 0 40p uic$/\1 0 20p uic/'
for deck in benches/cycle.sp benches/power.sp benches/checkerboard.sp benches/macro_deck.sh; do
    sed -i -e "$halve" "$copy/$deck"
    if cmp -s "$deck" "$copy/$deck"; then
        echo "half_cap: no step cap was halved in $deck" >&2
        exit 1
    fi
done
make -C "$copy" all > "$out/make.log" 2>&1 || { echo "half_cap: the copy did not build, see $out/make.log" >&2; exit 1; }

# RUNS
# signoff sim exits 1 on a missed row, so each side is judged by the figures it prints.
run() {
    local tree=$1 name=$2
    shift 2
    (cd "$tree" && signoff sim signoff/regfile.toml "$bench" --corner "$corner" "$@" -j 1 --out "$out/$name") \
        > "$out/$name.log" 2>&1 || true
}
run "$root" signed "$@" &
run "$copy" half "$@" &
wait

status=0
for name in signed half; do
    figures=$(grep -E "^$bench $corner[ :]" "$out/$name.log" || true)
    if [ -z "$figures" ] || grep -qiE 'exit code|; see |no value' <<< "$figures"; then
        echo "half_cap: the $name run of $bench at $corner failed, see $out/$name.log" >&2
        status=1
    fi
    echo "$name cap: ${figures:-no figures}"
done
exit $status
