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
    stop=$(sed -n 's/^\* stop at \([0-9.]*\) ns$/\1/p' "$stimulus")
    [ -n "$stop" ] || { echo "checkerboard: $stimulus has no stop time" >&2; exit 1; }
    mkdir -p "$half"
    cat > "$half/run.sp" <<EOF
jinrow-regfile checkerboard, $half half
.include $SIGNOFF_HEADER
.include ../macro_cells.spice
$(sed "s|\$ROOT|$root|g" "$root/benches/macro.inc")
.include $stimulus

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n ${stop}n 0 20p uic
wrdata readout.txt v(clk) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7)
+ v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15) v(rd1_0) v(rd1_1)
+ v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11)
+ v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)

* cell states, sampled on the 0.1 ns grid
linearize
wrdata cells.txt all
.endc
.end
EOF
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
