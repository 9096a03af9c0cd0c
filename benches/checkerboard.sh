#!/usr/bin/env bash
# usage: checkerboard.sh, as a signoff command bench from the project's root
# The checkerboard and its inverse run as two halves side by side, the second from cells that
# hold the checkerboard, so the bench takes the time of 18 cycles rather than 34.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"

# CELLS
bash "$root/benches/macro_cells.sh" "$root" macro_cells.spice

# HALVES
pids=()
for half in write inverse; do
    stimulus=$root/build/stimulus/checkerboard_$half.inc
    mkdir -p "$half"
    bash "$root/benches/macro_deck.sh" "$root" "jinrow-regfile checkerboard, $half half" "$stimulus" \
        "" "* cell states, sampled on the 0.1 ns grid" "linearize" "wrdata cells.txt all" > "$half/run.sp"
    (cd "$half" && ngspice -b run.sp > run.log 2>&1) &
    pids+=($!)
done

# FIGURES
# ngspice in batch mode can exit 0 after an error, so its log is read as well.
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
for half in write inverse; do
    if grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$half/run.log"; then
        echo "checkerboard: the $half half failed, see $SIGNOFF_DIR/$half/run.log" >&2
        status=1
    fi
done
[ "$status" = 0 ]
PYTHONPATH=$root/python python3 -m regfile.readout checkerboard \
    "$root/build/stimulus/checkerboard_write.inc" write \
    "$root/build/stimulus/checkerboard_inverse.inc" inverse "$SIGNOFF_VDD"
