#!/usr/bin/env bash
# usage: macro_cells.sh ROOT OUT, inside a signoff command bench
# Writes every cell that a whole-macro deck and the model's block runs need: those that signoff
# netlisted for the bench (the drawn column as extracted), the other leaf cells from their
# schematics and the kit cells that the decks place, from the PDK's own netlist.
set -euo pipefail
root=$1
out=$2
decks=("$root/benches/macro.inc" "$root/benches/flop_load.inc" "$root/benches/read_path.inc" "$root"/benches/model/*.inc)

# KIT CELLS IN THE DECKS
# The cell is the last word of an instance without an equals sign, continuation lines joined.
kit_cells=$(awk '
    /^\+/ { line = line " " substr($0, 2); next }
    { if (line ~ /^[xX]/) print line; line = $0 }
    END { if (line ~ /^[xX]/) print line }' "${decks[@]}" |
    awk '{ for (word = NF; word > 1; word--) if ($word !~ /=/) { print $word; break } }' |
    grep '^sg13g2_' | sort -u || true)

{
    cat "$SIGNOFF_NETLIST"
    for netlist in "$root"/build/cells/*.spice; do
        cell=$(basename "$netlist" .spice)
        grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" && continue
        sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$netlist"
    done
    for cell in $kit_cells; do
        sed -n "/^\.subckt $cell /,/^\.ends/p" \
            "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    done
} > "$out"
for cell in column rbl_sense replica $kit_cells; do
    grep -qi "^\.subckt $cell " "$out" || { echo "macro_cells: no $cell among the cells" >&2; exit 1; }
done
