#!/usr/bin/env bash
# usage: period_control.sh OUT
# Searches the shortest clock period on the control bench at each point: the nominal sample at
# every period from the longest down to the first that misses a control row, then the mismatch
# samples at the shortest one that worked, stepping back up while they miss. The last line of each
# point reads "candidate POINT PERIOD". POINTS, PERIODS, SAMPLES and JOBS may be set.
set -euo pipefail
out=$(realpath -m "$1")
root=$PWD
read -r -a points <<< "${POINTS:-ss_125 ss_-40 sf tt}"
read -r -a periods <<< "$(printf '%s\n' ${PERIODS:-5.0 4.5 4.0 3.75 3.5 3.25 3.0 2.75 2.5} | sort -rg | tr '\n' ' ')"
samples=${SAMPLES:-50}
jobs=${JOBS:-4}
rm -rf "$out"
mkdir -p "$out/decks"

# DECKS
# The control bench at each period, run by signoff from a configuration that adds them to ours.
echo "include = \"signoff/regfile.toml\"" > "$out/periods.toml"
for period in "${periods[@]}"; do
    deck=$out/decks/control_$period.sp
    sed -e "s/^\.param period=5n\$/.param period=${period}n/" benches/control.sp > "$deck"
    if [ "$period" != 5.0 ] && cmp -s benches/control.sp "$deck"; then
        echo "period_control: benches/control.sp has no line .param period=5n" >&2
        exit 1
    fi
    printf '\n[[bench]]\nname = "period_%s"\ndeck = "%s"\n' "${period//./_}" "$deck" >> "$out/periods.toml"
done

# RUNS
# signoff sim exits 1 on a missed row, so the figures of each run decide.
judge() {
    local point=$1 period=$2 count=$3 folder=$out/$1/$2_$3 at=()
    [[ $point == *_* ]] && at=(--at "temp=${point#*_}")
    mkdir -p "$folder"
    signoff sim "$out/periods.toml" "period_${period//./_}" --corner "${point%%_*}" "${at[@]}" \
        --samples "$count" -j 2 --out "$folder/runs" > "$folder/signoff.log" 2>&1 || true
    local logs=("$folder"/runs/spec/"period_${period//./_}"/*/run.log)
    [ -f "${logs[0]}" ] || { echo "period_control: no runs in $folder, see $folder/signoff.log" >&2; return 1; }
    PYTHONPATH=$root/python python3 -m regfile.period judge signoff/regfile.toml "${logs[@]}" > "$folder/verdict.txt"
}

search() {
    local point=$1 shortest= period verdict
    for period in "${periods[@]}"; do
        judge "$point" "$period" 0 || { echo "$point $period ns nominal: failed to run"; return 1; }
        verdict=$(tail -n 1 "$out/$point/${period}_0/verdict.txt")
        echo "$point $period ns nominal: $verdict"
        [ "$verdict" = works ] || break
        shortest=$period
    done
    [ -n "$shortest" ] || { echo "candidate $point none"; return 0; }
    for period in $(printf '%s\n' "${periods[@]}" | sort -g | awk -v from="$shortest" '$1 >= from' | head -n 3); do
        judge "$point" "$period" "$samples" || { echo "$point $period ns, $samples samples: failed to run"; return 1; }
        verdict=$(tail -n 1 "$out/$point/${period}_$samples/verdict.txt")
        echo "$point $period ns, $samples samples: $verdict"
        [ "$verdict" = works ] && { echo "candidate $point $period"; return 0; }
    done
    echo "candidate $point none"
}
export -f judge search
export out root samples
export periods_list="${periods[*]}"

status=0
printf '%s\n' "${points[@]}" | xargs -P "$jobs" -I {} bash -c 'read -r -a periods <<< "$periods_list"; search {} > "$out/{}.txt"' \
    || status=1
for point in "${points[@]}"; do
    cat "$out/$point.txt" 2>/dev/null || { echo "$point: no result"; status=1; }
done
exit $status
