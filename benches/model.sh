#!/usr/bin/env bash
# usage: model.sh [--model-only], as a signoff command bench from the project's root
# Block runs give the model's parameters at this corner, the model reads in Icarus, and a short
# whole-macro read on transistors gives the access time that the model is held to.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"

# The rows on the model's own figures run with --model-only, which leaves the transistor read out.
case ${1:-} in
    "") transistor_read=yes ;;
    --model-only) transistor_read=no ;;
    *) echo "usage: model.sh [--model-only]" >&2; exit 2 ;;
esac

failed() {
    grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$1"
}

# CELLS
bash "$root/benches/macro_cells.sh" "$root" macro_cells.spice

# TRANSISTOR READ
# Three whole-macro cycles, started first because they take the longest.
stimulus=$root/build/stimulus/model_read.inc
if [ "$transistor_read" = yes ]; then
    mkdir -p read
    bash "$root/benches/macro_deck.sh" "$root" "jinrow-regfile model reference read" "$stimulus" > read/run.sp
    (cd read && ngspice -b run.sp > run.log 2>&1) &
    read_pid=$!
fi

# BLOCK RUNS
# The trip of the sense goes into the read current and bitline runs, which average over the read swing.
block() {
    local name=$1 body=$2
    shift 2
    mkdir -p "$name"
    {
        echo "jinrow-regfile model parameters, $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include ../macro_cells.spice"
        printf '%s\n' "$@"
        sed -e "s|\$ROOT|$root|g" -e 's/xcolumn\.xcell\([0-9]*\)\.\(qb\?\)\b/xcolumn.xcell\1_\2/g' $body
        echo ".end"
    } > "$name/run.sp"
    (cd "$name" && ngspice -b run.sp > run.log 2>&1) || { echo "model: the $name run failed" >&2; exit 1; }
    if failed "$name/run.log"; then
        echo "model: the $name run failed, see $SIGNOFF_DIR/$name/run.log" >&2
        exit 1
    fi
}
block sense_trip "$root/benches/model/sense_trip.inc"
trip=$(sed -n 's/^sense_trip_v *= *\([-0-9.e+]*\).*/\1/p' sense_trip/run.log)
[ -n "$trip" ] || { echo "model: no sense trip in $SIGNOFF_DIR/sense_trip/run.log" >&2; exit 1; }
block read_current "$root/benches/model/read_current.inc" ".param sense_trip=$trip"
block bitline "$root/benches/model/bitline.inc" ".param sense_trip=$trip"

# The replica's own trip sets the swing of its current and bitline runs and the start of its gate
# delay in the read path.
block replica_trip "$root/benches/model/replica_trip.inc"
replica_trip=$(sed -n 's/^replica_trip_v *= *\([-0-9.e+]*\).*/\1/p' replica_trip/run.log)
[ -n "$replica_trip" ] || { echo "model: no replica trip in $SIGNOFF_DIR/replica_trip/run.log" >&2; exit 1; }
block replica_current "$root/benches/model/replica_current.inc" ".param replica_trip=$replica_trip"
block replica_bitline "$root/benches/model/replica_bitline.inc" ".param replica_trip=$replica_trip"
block read_path "$root/benches/read_path.inc $root/benches/model/read_path.ctl" \
    ".include $root/benches/read_path_reduced.inc" ".param replica_trip=$replica_trip"

# FIGURES
figures=("$root" "$SIGNOFF_VDD")
if [ "$transistor_read" = yes ]; then
    wait "$read_pid" || { echo "model: the transistor read failed, see $SIGNOFF_DIR/read/run.log" >&2; exit 1; }
    if failed read/run.log; then
        echo "model: the transistor read failed, see $SIGNOFF_DIR/read/run.log" >&2
        exit 1
    fi
    figures=("$root" "$stimulus" "$SIGNOFF_VDD")
fi
bash "$root/benches/model_figures.sh" "${figures[@]}"
