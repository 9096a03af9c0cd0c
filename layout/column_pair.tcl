drc off
snap internal

set pitch 4.34

load column_pair -silent
getcell column child 0 0 parent 0 0
identify left
getcell column child 0 0 parent ${pitch}um 0
identify right

# Extract flat, as signoff does, so the overlaps of the mirrored rows are not counted twice.
flatten -nolabels column_pair_flat
load column_pair_flat

# The pair's own labels name the two read bitlines that face each other across the shared shield.
box 3.30um 16.06um 3.50um 16.26um
label RBL1_LEFT c m2
box [expr {$pitch + 0.84}]um 16.06um [expr {$pitch + 1.04}]um 16.26um
label RBL0_RIGHT c m2
save column_pair_flat

extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o column_pair.spice

set total 0.0
set file [open column_pair.spice]
foreach line [split [read $file] \n] {
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
        set nets [lsort [list $a $b]]
        if {$nets eq {RBL0_RIGHT RBL1_LEFT}} {
            set total [expr {$total + [string map {f e-15 a e-18 p e-12} $value]}]
        }
    }
}
close $file
puts [format "rbl1_left_to_rbl0_right_af = %.1f" [expr {$total * 1e18}]]
quit -noprompt
