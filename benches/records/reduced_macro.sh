#!/usr/bin/env bash
# usage: reduced_macro.sh OUT, from the project's root after make all
# Runs the cycle and power benches at tt with the read word loads as the input stage and as the
# whole kit flip-flop, and reduced_macro.py compares the figures of each pair.
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
rm -rf "$out"
mkdir -p "$out"
echo "commit: $(git log -1 --oneline)"
changes=$(git status --short benches python netlist cells signoff)
echo "changes: ${changes:-none}"
echo "load average at the start: $(cut -d ' ' -f 1-3 /proc/loadavg)"

failed() {
    grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$1"
}

# bench_run NAME BENCH CORNER [ARGUMENT...]: a signoff run, timed as a whole. signoff sim exits 1
# on a missed row, so the run is judged by the deck and log it leaves.
bench_run() {
    local name=$1 bench=$2 corner=$3
    shift 3
    /usr/bin/time -f '%U %S' -o "$out/$name.cpu" \
        signoff sim signoff/regfile.toml "$bench" --corner "$corner" "$@" -j 1 --out "$out/$name" \
        > "$out/$name.log" 2>&1 || true
    local found=("$out/$name/spec/$bench"/*/)
    if [ "${#found[@]}" != 1 ] || [ ! -s "${found[0]}run.sp" ]; then
        echo "reduced_macro: $name left no single deck, see $out/$name.log" >&2
        return 1
    fi
    ln -s "${found[0]%/}" "$out/$name/deck"
}

# copy_run NAME FROM EDIT [CELLS]: a timed copy of the deck of run FROM in OUT/NAME with one sed
# edit, or none where EDIT is empty, on the cells of FROM unless others are given.
copy_run() {
    local name=$1 from=$out/$2/deck edit=$3 cells=${4:-$out/$2/deck/cells.spice}
    local to=$out/$name
    mkdir -p "$to"
    cp "$out/$2/spice/.spiceinit" "$to/"
    [ "$cells" = "$to/cells.spice" ] || cp "$cells" "$to/cells.spice"
    sed -e "$edit" "$from/run.sp" > "$to/run.sp"
    if [ -n "$edit" ] && cmp -s "$from/run.sp" "$to/run.sp"; then
        echo "reduced_macro: the edit changed nothing in $to/run.sp" >&2
        return 1
    fi
    (cd "$to" && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1) || true
    if failed "$to/run.log" || [ ! -s "$to/readout.txt" ]; then
        echo "reduced_macro: $name failed, see $to/run.log" >&2
        return 1
    fi
}

# kit_run NAME FROM: the deck of run FROM with the input stage's include swapped for the whole
# kit cell's. signoff leaves the kit cell out of the cells, as the deck no longer places it.
kit_run() {
    local name=$1 from=$out/$2/deck
    local swap="/^\.subckt flop_load /,/^\.ends/c\\.include $root/benches/records/flop_load_kit.inc"
    if [ "$(grep -c '^\.subckt flop_load ' "$from/run.sp")" != 1 ]; then
        echo "reduced_macro: no single input stage to swap in $from/run.sp" >&2
        return 1
    fi
    mkdir -p "$out/$name"
    {
        cat "$from/cells.spice"
        sed -n '/^\.subckt sg13g2_dfrbpq_1 /,/^\.ends/p' \
            "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    } > "$out/$name/cells.spice"
    copy_run "$name" "$2" "$swap" "$out/$name/cells.spice"
}

# LOADS
# Both benches side by side, then the kit cell's copies beside an unchanged copy of the cycle
# bench, whose CPU time is taken under the same load as the kit cell's.
status=0
bench_run cycle_tt cycle tt --at vdd=1.2 --at temp=25 &
first=$!
bench_run power_tt power tt || status=1
wait "$first" || status=1
if [ "$status" = 0 ]; then
    echo "load average before the copies: $(cut -d ' ' -f 1-3 /proc/loadavg)"
    pids=()
    kit_run cycle_tt_kit cycle_tt &
    pids+=($!)
    kit_run power_tt_kit power_tt &
    pids+=($!)
    copy_run cycle_tt_same cycle_tt "" &
    pids+=($!)
    for pid in "${pids[@]}"; do
        wait "$pid" || status=1
    done
fi

# FIGURES
PYTHONPATH=python python3 benches/records/reduced_macro.py "$out" || status=1
exit $status
