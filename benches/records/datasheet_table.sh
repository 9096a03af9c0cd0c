#!/usr/bin/env bash
# usage: datasheet_table.sh OUT, once the runs of datasheet.sh have ended
set -euo pipefail
out=$(realpath -m "$1")
corners=(tt ss ff sf fs)
periods=(4.0 3.5 3.0)

# TABLE
# A figure over several values is printed as a range, whose upper end is taken.
figure() {
    sed -n "s/.*[ ,]$2=\([-0-9.e+]*\).*/\1/p" "$1" | head -n 1 | sed 's/.*\.\.//'
}
for corner in "${corners[@]}"; do
    base=$out/model_$corner/spec/model/$corner
    vdd=$(sed -n 's/^\.param vdd=//p' "$base/header.spice" | tail -n 1)
    line="$corner vdd=$vdd"
    line+=" power_mw=$(figure "$out/power_$corner.log" supply_mw)"
    line+=" write_ns=$(figure "$out/write_$corner.log" time_ns)"
    line+=" droop_mv=$(figure "$out/droop_$corner.log" droop_mv)"
    line+=" model_access_ns=$(figure "$out/model_$corner.log" access_ns)"
    line+=" transistor_access_ns=$(figure "$out/model_$corner.log" transistor_access_ns)"
    line+=" $(PYTHONPATH=python python3 -m regfile.readout earliest model_read build/stimulus/model_read.inc \
        "$base/read" "$vdd" | tr -d ' ')"
    line+=" leakage_uw=$(sed -n 's/^leakage_uw *= *\([-0-9.e+]*\).*/\1/p' "$base/leakage/run.log")"
    for period in "${periods[@]}"; do
        found=$(PYTHONPATH=python python3 -m regfile.readout model_read "$out/model_read_$period.inc" \
            "$base/$period" "$vdd" | tr '\n' ' ')
        line+=" | ${period}ns: $found"
    done
    echo "$line"
done
