#!/usr/bin/env bash
# usage: datasheet_runs.sh OUT, after the signoff benches of datasheet.sh
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
corners=(tt ss ff sf fs)
periods=(4.0 3.5 3.0)

# STIMULI AT SHORTER PERIODS
for period in "${periods[@]}"; do
    PYTHONPATH=python python3 -m regfile.stimulus model_read 1 "$out/model_read_$period.inc" "$period"
done

# LEAKAGE AND PERIOD RUNS
# Copies of the model bench's transistor read: one with the clock held low and the supply
# current averaged from 6.5 to 9.5 ns, between the input edges at 4.5 and 9.5 ns, and one for
# each period.
variant() {
    local corner=$1 kind=$2 base folder
    base=$out/model_$corner/spec/model/$corner
    folder=$base/$kind
    mkdir -p "$folder"
    cp "$out/model_$corner/spice/.spiceinit" "$folder/"
    if [ "$kind" = leakage ]; then
        sed -e 's/^vclk clk_source 0 pulse(.*$/vclk clk_source 0 0/' "$root/build/stimulus/model_read.inc" \
            > "$folder/stimulus.inc"
        sed -e "s|^\.include $root/build/stimulus/model_read.inc$|.include stimulus.inc\n.save i(vsupply) v(supply)|" \
            -e 's/^tran 0.1n [0-9.]*n 0 40p uic$/tran 0.1n 10n 0 40p uic\nmeas tran idle_amps avg i(vsupply) from=6.5n to=9.5n\nmeas tran idle_volts avg v(supply) from=6.5n to=9.5n\nlet leakage_uw = -idle_amps * idle_volts * 1e6\nprint leakage_uw/' \
            -e '/^wrdata/,/^+ v(rd1_12)/d' "$base/read/run.sp" > "$folder/run.sp"
    else
        local stop
        stop=$(sed -n 's/^\* stop at \([0-9.]*\) ns$/\1/p' "$out/model_read_$kind.inc")
        sed -e "s|^\.include $root/build/stimulus/model_read.inc$|.include $out/model_read_$kind.inc|" \
            -e "s/^tran 0.1n [0-9.]*n 0 40p uic$/tran 0.1n ${stop}n 0 40p uic/" "$base/read/run.sp" > "$folder/run.sp"
    fi
    cmp -s "$base/read/run.sp" "$folder/run.sp" && { echo "datasheet: no edit for $kind" >&2; return 1; }
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
    if grep -qiE '^(error|.*: error)|simulation interrupted|timestep too small' "$folder/run.log"; then
        echo "datasheet: $kind at $corner failed, see $folder/run.log" >&2
        return 1
    fi
}
export -f variant
export out root
for corner in "${corners[@]}"; do
    for kind in leakage "${periods[@]}"; do
        echo "$corner $kind"
    done
done | xargs -P 6 -L 1 bash -c 'variant "$0" "$1"'

