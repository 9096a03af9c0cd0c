#!/usr/bin/env bash
# usage: reduced_benches.sh compare|convergence OUT
# compare runs each reduced block bench and its full version at the nominal sample of every corner
# and temperature that its rows use, and convergence runs each reduced bench again at half its
# time-step cap. Both print every figure with the difference and exit 1 when one moves too far.
set -euo pipefail
mode=$1
out=$(realpath -m "$2")
root=$PWD
jobs=${JOBS:-3}
case $mode in
    compare|convergence) ;;
    *) echo "usage: reduced_benches.sh compare|convergence OUT" >&2; exit 2 ;;
esac
rm -rf "$out"
mkdir -p "$out/decks"

# POINTS
# Bench, corner and, where the rows set one, temperature. model_time stands for the model's
# read_path block run, the only one of its runs that holds the decoders.
points=(
    "control ss" "control ss -40" "control sf" "control ff"
    "write ss -40" "write ss 125"
    "read_margin ss" "read_margin sf"
    "model_time tt" "model_time ss" "model_time sf" "model_time ff" "model_time fs"
)

# FULL VERSIONS
# Each full deck is its bench's own deck with the reduced include swapped for the full one, run
# by signoff from a configuration that adds it to ours.
swap() {
    local deck=$1 reduced=$2 full=$3 target=$4
    [ "$(grep -c "^\.include .*/benches/$reduced\$" "$deck")" = 1 ] \
        || { echo "reduced_benches: $deck has no single include of $reduced" >&2; exit 1; }
    sed -e "s|^\(\.include .*/benches/\)$reduced\$|\1records/$full|" "$deck" > "$target"
}
swap benches/control.sp control_reduced.inc control_full.inc "$out/decks/control.sp"
swap benches/write.sp write_reduced.inc write_full.inc "$out/decks/write.sp"
swap benches/read_margin.sp read_path_reduced.inc read_path_full.inc "$out/decks/read_margin.sp"
{
    echo "include = \"signoff/regfile.toml\""
    for bench in control write read_margin; do
        printf '\n[[bench]]\nname = "%s_full"\ndeck = "%s"\n' "$bench" "$out/decks/$bench.sp"
    done
} > "$out/full.toml"

# RUNS
spice_run() {
    local folder=$1 init=$2
    (cd "$folder" && SPICE_USERINIT_DIR=$init ngspice -b run.sp > run.log 2>&1)
}

half_cap() {
    python3 - "$1" <<'HALF'
import re, sys
path = sys.argv[1]
text = open(path).read()
halved, count = re.subn(r"(?m)^tran ([0-9.]+)p (\S+) 0 ([0-9.]+)p uic$",
                        lambda m: f"tran {float(m[1]) / 2:g}p {m[2]} 0 {float(m[3]) / 2:g}p uic", text)
if count != 1:
    sys.exit(f"reduced_benches: no single capped tran line in {path}")
open(path, "w").write(halved)
HALF
}

point() {
    local bench=$1 corner=$2 temp=${3:-}
    local name=${bench}_$corner${temp:+_$temp} at=()
    [ -n "$temp" ] && at=(--at "temp=$temp")
    local folder=$out/$name
    mkdir -p "$folder"
    signoff sim signoff/regfile.toml "$bench" --corner "$corner" "${at[@]}" --samples 0 -j 1 \
        --out "$folder/reduced" > "$folder/reduced.log" 2>&1
    local run
    if [ "$bench" = model_time ]; then
        run=$(echo "$folder"/reduced/spec/model_time/*/read_path)
    else
        run=$(echo "$folder"/reduced/spec/"$bench"/*)
    fi
    [ -f "$run/run.sp" ] || { echo "reduced_benches: no run in $folder/reduced" >&2; return 1; }
    ln -sfn "$run" "$folder/reduced_run"

    if [ "$mode" = compare ] && [ "$bench" != model_time ]; then
        signoff sim "$out/full.toml" "${bench}_full" --corner "$corner" "${at[@]}" --samples 0 -j 1 \
            --out "$folder/other" > "$folder/other.log" 2>&1
        ln -sfn "$(echo "$folder"/other/spec/"${bench}_full"/*)" "$folder/other_run"
        return
    fi

    # The model's block decks are written by benches/model.sh, and keep their includes as lines.
    local copy=${run}_other
    mkdir -p "$copy"
    if [ "$mode" = compare ]; then
        sed -e 's|^\(\.include .*/benches/\)read_path_reduced.inc$|\1records/read_path_full.inc|' \
            "$run/run.sp" > "$copy/run.sp"
    else
        cp "$run"/*.spice "$copy/" 2>/dev/null || true
        cp "$run/run.sp" "$copy/run.sp"
        half_cap "$copy/run.sp"
    fi
    cmp -s "$run/run.sp" "$copy/run.sp" && { echo "reduced_benches: no edit in $copy/run.sp" >&2; return 1; }
    spice_run "$copy" "$folder/reduced/spice"
    ln -sfn "$copy" "$folder/other_run"
}

failed=0
for entry in "${points[@]}"; do
    # shellcheck disable=SC2086
    point $entry &
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || failed=1; done
done
while [ "$(jobs -rp | wc -l)" -gt 0 ]; do wait -n || failed=1; done

# FIGURES
other=full
[ "$mode" = convergence ] && other=half_cap
moved=0
python3 - "$mode" "$other" "$out" "${points[@]}" <<'FIGURES' || moved=1
import re, sys
from pathlib import Path

mode, other, out, points = sys.argv[1], sys.argv[2], Path(sys.argv[3]), sys.argv[4:]
margins = {"margin_ns", "write_end_ns", "wden_order_ns", "read_first_ns", "done_start_ns",
           "target_ns", "end_margin_ns", "order_ns"}
trouble = re.compile(r"(?im)^(error|.*: error)|simulation interrupted|timestep too small|out of interval|failed")


def figures(folder):
    log = (folder / "run.log").read_text(errors="replace")
    if trouble.search(re.sub(r"(?m)^\w*errors = .*$", "", log)):
        raise ValueError(f"the run in {folder} failed")
    found, seen = {}, {}
    for name, value in re.findall(r"(?m)^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$", log):
        seen[name] = seen.get(name, 0) + 1
        found[name if seen[name] == 1 else f"{name}#{seen[name]}"] = float(value)
    deck = (folder / "run.sp").read_text()
    header = re.search(r"(?m)^\.include (\S*header\.spice)$", deck)
    supply = re.findall(r"(?m)^\.param vdd=(\S+)", Path(header[1]).read_text() if header else deck)
    return found, float(supply[-1])


def verdict(name, reduced, full, supply):
    base = name.split("#")[0].split(".")[0]
    moved = reduced - full
    if base.endswith("errors"):
        return moved == 0, "same count"
    if base.endswith("_v"):
        return abs(moved) <= 0.01 * supply, "1 % of the supply"
    if mode == "compare" and base in margins and min(abs(reduced), abs(full)) < 0.5:
        return abs(moved) <= 0.005, "5 ps"
    return abs(moved) <= 0.01 * abs(full), "1 %"


status = 0
print(f"{'point':<22} {'figure':<28} {'reduced':>12} {other:>12} {'difference':>12}  {'within':<18} result")
for entry in points:
    name = "_".join(entry.split())
    folder = out / name
    try:
        reduced, supply = figures(folder / "reduced_run")
        full, _ = figures(folder / "other_run")
    except (OSError, ValueError, IndexError) as error:
        print(f"{name:<22} no figures: {error}")
        status = 1
        continue
    if not reduced or reduced.keys() != full.keys():
        print(f"{name:<22} the figures differ in name: {sorted(reduced)} against {sorted(full)}")
        status = 1
        continue
    for figure, value in reduced.items():
        ok, rule = verdict(figure, value, full[figure], supply)
        status |= not ok
        print(f"{name:<22} {figure:<28} {value:>12.6g} {full[figure]:>12.6g} {value - full[figure]:>12.4g}  "
              f"{rule:<18} {'ok' if ok else 'MOVED'}")
sys.exit(status)
FIGURES
if [ "$failed" != 0 ]; then
    echo "reduced_benches: a run failed, see the logs under $out" >&2
    exit 1
fi
exit $moved
