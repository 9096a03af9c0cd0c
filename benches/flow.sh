#!/usr/bin/env bash
# usage: flow.sh [RTL], from the project's root; a signoff command bench when SIGNOFF_DIR is set
set -euo pipefail
root=$PWD
rtl=$(realpath -m "${1:-$root/rtl/march_c.sv}")
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
[ -f "$rtl" ] || { echo "flow: no RTL at $rtl" >&2; exit 1; }

orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/march_c.mk"
      WORK_HOME="$work" VERILOG_FILES="$rtl" NUM_CORES=2)
setting() {
    local value
    value=$(cd "$work" && "${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p")
    [ -n "$value" ] || { echo "flow: ORFS gives no $1" >&2; exit 1; }
    echo "$value"
}

# FLOW
# Earlier results are removed because ORFS would keep any stage that is newer than its inputs.
mkdir -p "$work"
rm -rf "$work"/{results,logs,objects,reports}
start=$(date +%s)
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: synthesis to final layout took $(( $(date +%s) - start )) s" >&2
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# TIMING, ONE CORNER A SESSION
setup=() hold=() antenna=()
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    log=$work/slack_$corner.log
    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
        MARCH_C_SDC=$root/flow/march_c.sdc MARCH_C_FLOW_DIR=$root/flow \
        openroad -no_init -exit -threads 2 "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; echo "flow: timing failed at $corner, see $log" >&2; exit 1; }
    for name in setup_slack_ns hold_slack_ns antenna_nets; do
        grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$log" \
            || { echo "flow: $log has no $name" >&2; exit 1; }
    done
    setup+=("$(sed -n 's/^setup_slack_ns = //p' "$log")")
    hold+=("$(sed -n 's/^hold_slack_ns = //p' "$log")")
    antenna+=("$(sed -n 's/^antenna_nets = //p' "$log")")
done

# ROUTER VIOLATIONS
# The router's last count in its log must agree with the violations listed in its report.
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "flow: no router report $drc_report" >&2; exit 1; }
drc=$(grep -c '^[[:space:]]*violation type:' "$drc_report" || true)
logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || { echo "flow: no violation count in $logs/5_2_route.log" >&2; exit 1; }
[ "$logged" -eq "$drc" ] \
    || { echo "flow: the router logged $logged violations and its report lists $drc" >&2; exit 1; }

# FIGURES
worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "violations = $(( drc + antenna[0] ))"
