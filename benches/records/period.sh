#!/usr/bin/env bash
# usage: period.sh OUT
# Runs the period sequence on the whole macro at each corner and candidate period, and prints the
# wrong bits of every run and the shortest period that still writes and reads right. The model
# bench of each corner supplies the corner's header and the cells with the drawn column extracted.
# CORNERS, PERIODS, JOBS (runs at a time) and CYCLES (a shortened trial) may be set. A corner
# with a temperature other than its own is named with it, as ss_-40.
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
read -r -a corners <<< "${CORNERS:-tt ss}"
read -r -a periods <<< "$(printf '%s\n' ${PERIODS:-5.0 4.5 4.0 3.5} | sort -rg | tr '\n' ' ')"
jobs=${JOBS:-2}
count=()
[ -n "${CYCLES:-}" ] && count=("$CYCLES")
rm -rf "$out"
mkdir -p "$out"

# STIMULI
for period in "${periods[@]}"; do
    PYTHONPATH=python python3 -m regfile.stimulus period 1 "$out/period_$period.inc" "$period" "${count[@]}"
done

# CORNER HEADERS AND CELLS
# Only the header and the cells of the model bench's run are used, so its figures and exit status
# are not read. Each model run holds two simulations at a time.
corner_files() {
    local corner=$1 headers at=()
    [[ $corner == *_* ]] && at=(--at "temp=${corner#*_}")
    signoff sim signoff/regfile.toml model --corner "${corner%%_*}" "${at[@]}" --samples 0 -j 1 --out "$out/model_$corner" \
        > "$out/model_$corner.log" 2>&1 || true
    headers=("$out/model_$corner"/spec/model/*/header.spice)
    if [ "${#headers[@]}" != 1 ] || [ ! -s "${headers[0]}" ] || [ ! -s "${headers[0]%/*}/macro_cells.spice" ]; then
        echo "period: the model bench at $corner left no header and cells, see $out/model_$corner.log" >&2
        return 1
    fi
    mkdir -p "$out/$corner"
    cp "${headers[0]}" "${headers[0]%/*}/macro_cells.spice" "$out/model_$corner/spice/.spiceinit" "$out/$corner/"
}
export -f corner_files
export out
printf '%s\n' "${corners[@]}" | xargs -P "$(( jobs > 3 ? jobs / 2 : 1 ))" -I {} bash -c 'corner_files {}'

# RUNS
# ngspice in batch mode can exit 0 after an error, so its log is read as well.
run() {
    local corner=$1 period=$2 folder=$out/$1/$2
    mkdir -p "$folder"
    cp "$out/$corner/.spiceinit" "$folder/"
    SIGNOFF_HEADER=$out/$corner/header.spice bash "$root/benches/macro_deck.sh" "$root" \
        "jinrow-regfile period sequence at $period ns" "$out/period_$period.inc" > "$folder/run.sp"
    if ! grep -q '^tran 0\.1n [0-9.]*n 0 40p uic$' "$folder/run.sp"; then
        echo "period: $folder/run.sp has no transient with a 40 ps step cap" >&2
        touch "$folder/failed"
        return 1
    fi
    if ! (cd "$folder" && ngspice -b run.sp > run.log 2>&1) \
        || grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$folder/run.log" \
        || [ ! -s "$folder/readout.txt" ]; then
        echo "period: the run at $corner and $period ns failed, see $folder/run.log" >&2
        touch "$folder/failed"
        return 1
    fi
}
export -f run
export root
status=0
for corner in "${corners[@]}"; do
    for period in "${periods[@]}"; do
        echo "$corner $period"
    done
done | xargs -P "$jobs" -L 1 bash -c 'run "$0" "$1"' || status=1

# SUMMARY
# A period works when it and every longer one read no bit wrong. The first failing period also
# gives its first wrong read.
figure() {
    sed -n "s/^$1 = \([0-9]*\)$/\1/p" <<< "$2"
}
for corner in "${corners[@]}"; do
    vdd=$(sed -n 's/^\.param vdd=//p' "$out/$corner/header.spice" | tail -n 1)
    shortest=
    failing=
    for period in "${periods[@]}"; do
        folder=$out/$corner/$period
        stimulus=$out/period_$period.inc
        if [ -e "$folder/failed" ]; then
            echo "$corner $period ns: run failed, see $folder/run.log"
            failing=${failing:-$period}
            status=1
            continue
        fi
        if ! found=$(PYTHONPATH=python python3 -m regfile.readout period "$stimulus" "$folder" "$vdd") \
            || [ -z "$(figure errors "$found")" ]; then
            echo "$corner $period ns: no figures from $folder"
            failing=${failing:-$period}
            status=1
            continue
        fi
        errors=$(figure errors "$found")
        same_address=$(figure same_address_errors "$found")
        echo "$corner $period ns: $errors bits wrong, $same_address in reads of the row being written"
        if [ "$errors" = 0 ] && [ -z "$failing" ]; then
            shortest=$period
        elif [ "$errors" != 0 ] && [ -z "$failing" ]; then
            failing=$period
            report=$(PYTHONPATH=python python3 -m regfile.readout wrong period "$stimulus" "$folder" "$vdd") || status=1
            reads=$(sed -n 's/^wrong_reads = //p' <<< "$report")
            echo "$corner $period ns: $reads wrong reads, the first at $(sed -n 2p <<< "$report")"
        fi
    done
    echo "$corner: shortest working period ${shortest:-none} of ${periods[*]} ns, vdd $vdd V"
done
exit $status
