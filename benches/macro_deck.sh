#!/usr/bin/env bash
# usage: macro_deck.sh ROOT TITLE STIMULUS [CONTROL_LINE...], inside a signoff command bench
# Prints a whole-macro deck that runs STIMULUS to its stop time from ../macro_cells.spice and
# writes CLK and every RD bit to readout.txt. Further control lines follow the run.
set -euo pipefail
root=$1
title=$2
stimulus=$3
shift 3
stop=$(sed -n 's/^\* stop at \([0-9.]*\) ns$/\1/p' "$stimulus")
[ -n "$stop" ] || { echo "macro_deck: $stimulus has no stop time" >&2; exit 1; }
cat <<DECK
$title
.include $SIGNOFF_HEADER
.include ../macro_cells.spice
$(sed "s|\$ROOT|$root|g" "$root/benches/macro.inc")
.include $stimulus

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n ${stop}n 0 40p uic
wrdata readout.txt v(clk) v(rd0_0) v(rd0_1) v(rd0_2) v(rd0_3) v(rd0_4) v(rd0_5) v(rd0_6) v(rd0_7)
+ v(rd0_8) v(rd0_9) v(rd0_10) v(rd0_11) v(rd0_12) v(rd0_13) v(rd0_14) v(rd0_15) v(rd1_0) v(rd1_1)
+ v(rd1_2) v(rd1_3) v(rd1_4) v(rd1_5) v(rd1_6) v(rd1_7) v(rd1_8) v(rd1_9) v(rd1_10) v(rd1_11)
+ v(rd1_12) v(rd1_13) v(rd1_14) v(rd1_15)
$( (($#)) && printf '%s\n' "$@")
.endc
.end
DECK
