#!/usr/bin/env bash
# usage: macro_cells.sh ROOT OUT, inside a signoff command bench
# Writes every cell that a whole-macro deck needs: those that signoff netlisted for the bench (the
# drawn column as extracted), the other leaf cells from their schematics and the flip-flop loads
# from the PDK's own netlist.
set -euo pipefail
root=$1
out=$2
{
    cat "$SIGNOFF_NETLIST"
    for netlist in "$root"/build/cells/*.spice; do
        cell=$(basename "$netlist" .spice)
        grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" && continue
        sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$netlist"
    done
    sed -n '/^\.subckt sg13g2_dfrbpq_1 /,/^\.ends/p' \
        "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
} > "$out"
for cell in column rbl_sense replica sg13g2_dfrbpq_1; do
    grep -qi "^\.subckt $cell " "$out" || { echo "macro_cells: no $cell among the cells" >&2; exit 1; }
done
