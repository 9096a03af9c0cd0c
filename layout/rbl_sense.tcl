drc off
snap internal

set width 2170
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# port order of the schematic
set ports {RBL PCH_B SAE SAEB OUTN OUTP VDD VSS}

# coordinates in nm
proc rect {layer x1 y1 x2 y2} {
    box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 use} {
    global ports
    box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port use $use
}

# Diffusion and poly contacts are drawn at the cut size, vias at 200 nm (190 nm cut).
proc contact {layer cx cy} {
    rect $layer [expr {$cx - 80}] [expr {$cy - 80}] [expr {$cx + 80}] [expr {$cy + 80}]
}

proc via {layer cx cy} {
    rect $layer [expr {$cx - 100}] [expr {$cy - 100}] [expr {$cx + 100}] [expr {$cy + 100}]
}

# poly pad with its contact, 300 nm square
proc gate_pad {cx cy} {
    rect poly [expr {$cx - 150}] [expr {$cy - 150}] [expr {$cx + 150}] [expr {$cy + 150}]
    contact pc $cx $cy
}

# horizontal gate line of 130 nm
proc gate {x1 x2 y} {
    rect poly $x1 [expr {$y - 65}] $x2 [expr {$y + 65}]
}

load rbl_sense -silent

# COLUMNS
# NMOS strip on the left, PMOS strip in the well on the right, gate pads in the gap between them
# and right of the PMOS strip. Metal2 runs on track A over the NMOS contacts, B over the gap pads
# and C over the PMOS contacts, and metal1 on column R (x 1650 to 1850) carries OUTP.
# Poly ends 100 nm in from the left edge, 0.2 um from the mirrored neighbour's. The PMOS strip
# starts two well spacings (0.31 um each) right of the NMOS pads, and its 0.5 um parts end at 1700
# so that their pSD, grown 0.3 um round a PMOS gate, keeps 0.34 um from the neighbour's.
set n_left 280
set n_channel 430
set n_pad 580
set n_contact 430
set p_left 1200
set p_narrow 1350
set p_mid 1500
set p_wide 1700
set p_contact 1350
set gap_pad 800
set right_pad 1750
set left_pad 550
set track_a 450
set track_b 900
set track_c 1350
set stub_x 940
set well_left 890
set poly_left 100

# ROWS
# Contact rows and gate rows alternate at 420 nm, so a via pad in one row clears the metal1 of the
# next. The store contact row sits 500 nm below the SAEB gate so the two metal2 pieces on track B
# keep their space.
set pitch 420
set s0 1500
foreach name {s1 s2 s3 s4} previous {s0 s1 s2 s3} {
    set $name [expr {[set $previous] + $pitch}]
}
set vdd_low [expr {$s4 + 2 * $pitch}]
set sae_pad [expr {$vdd_low + $pitch / 2}]
set mfp1 [expr {$vdd_low + $pitch}]
set t0 [expr {$mfp1 + $pitch}]
set t1 [expr {$t0 + $pitch}]
set t2 [expr {$t1 + $pitch}]
set t3 [expr {$t2 + 500}]
for {set row 4} {$row <= 11} {incr row} {
    set t$row [expr {[set t[expr {$row - 1}]] + $pitch}]
}

# The 0.65 um precharge PMOS reaches left of the strip, into a well notch that must keep 0.31 um
# from the last NMOS pad, so its gate sits 1050 nm above the top MSP contact.
set t12 [expr {$t11 + 1050}]
set t13 [expr {$t12 + $pitch}]
set pre_left 1050
set pre_well [expr {$pre_left - 310}]
set well_top [expr {$t13 + 150 + 310}]
set height [expr {$well_top + 400}]
set stub_top [expr {$height + 5000}]

# WELLS AND TIES
# One substrate tie and one well tie at the bottom edge serve the whole cell (LU.a, LU.b). The well
# tie under the PMOS strip sets the first row at 1500.
rect nwell $well_left 460 $width $well_top
rect nwell $pre_well [expr {$t12 - 300 - 310}] $well_left $well_top

rect psd 200 500 600 1000
contact psc 400 750
rect m1 0 660 560 840

rect nsd $p_left 700 $p_mid 1120
contact nsc $p_contact 910
rect m1 1150 765 1520 1055
via via1 $track_c 910

# OUTPUT AND LATCH INVERTERS
# MON and MOP (gate OUTP), MLN and MLP (gate store), sharing their gates across the well edge.
rect ndiff $n_left [expr {$s0 - 150}] $n_channel [expr {$s4 + 150}]
rect pdiff $p_left [expr {$s0 - 150}] $p_mid [expr {$s4 + 150}]
foreach y [list $s0 $s2 $s4] {
    rect ndiff $n_left [expr {$y - 150}] $n_pad [expr {$y + 150}]
    contact ndc $n_contact $y
    contact pdc $p_contact $y
}
gate $poly_left 1900 $s1
gate_pad $gap_pad $s1
gate_pad $right_pad $s1
gate $poly_left 1680 $s3
gate_pad $gap_pad $s3

# OUTN across, down to the pin on track A
rect m1 345 [expr {$s0 - 85}] 1480 [expr {$s0 + 85}]
rect m1 345 [expr {$s0 - 145}] 555 [expr {$s0 + 145}]
via via1 $track_a $s0
rect m2 350 0 550 [expr {$s0 + 145}]

# OUTP gate pad, down to the pin on track B
rect m1 670 [expr {$s1 - 105}] 1100 [expr {$s1 + 105}]
via via1 $track_b $s1
rect m2 800 0 1000 [expr {$s1 + 145}]

# supplies
rect m1 0 [expr {$s2 - 85}] 560 [expr {$s2 + 85}]
rect m1 1000 [expr {$s2 - 85}] 1460 [expr {$s2 + 85}]
rect m1 1240 [expr {$s2 - 145}] 1460 [expr {$s2 + 145}]
via via1 $track_c $s2

# store gate pad up track B
rect m1 670 [expr {$s3 - 105}] 1100 [expr {$s3 + 105}]
via via1 $track_b $s3

# OUTP across, out to column R
rect m1 345 [expr {$s4 - 85}] 1850 [expr {$s4 + 85}]
rect m1 350 [expr {$s4 - 130}] 510 [expr {$s4 + 130}]

# TRANSMISSION GATE AND KEEPER
# The PMOS chain runs the other way from the NMOS chain, so SAE (MTN, MFP2) and SAEB (MFN2, MTP)
# each cross both strips on one gate line.
rect pdiff $p_left [expr {$vdd_low - 150}] $p_mid [expr {$vdd_low + 150}]
rect pdiff $p_left [expr {$vdd_low + 150}] $p_narrow [expr {$t4 - 150}]
rect pdiff $p_left [expr {$t2 - 150}] $p_mid [expr {$t2 + 150}]
rect pdiff $p_left [expr {$t4 - 150}] $p_mid [expr {$t5 - 100}]
foreach y [list $vdd_low $t2 $t4] {
    contact pdc $p_contact $y
}

# The last NMOS contact sits 40 nm low in its pad, so its metal1 clears the PCH_B pad above.
set n_top [expr {$t11 - 40}]
rect ndiff $n_left [expr {$t0 - 150}] $n_channel [expr {$n_top + 150}]
foreach y [list $t0 $t2 $t6 $n_top] {
    rect ndiff $n_left [expr {$y - 150}] $n_pad [expr {$y + 150}]
    contact ndc $n_contact $y
}

# MFP1, OUTP from column R
gate 1020 1900 $mfp1
gate_pad $right_pad $mfp1

# SAE, brought down through the gap to a pad left of the strips and up track A
gate $poly_left 1530 $t1
rect poly 680 [expr {$sae_pad - 65}] 810 [expr {$t1 + 65}]
rect poly 400 [expr {$sae_pad - 65}] 810 [expr {$sae_pad + 65}]
gate_pad $left_pad $sae_pad
rect m1 345 [expr {$sae_pad - 145}] 800 [expr {$sae_pad + 145}]
via via1 $track_a $sae_pad
rect m2 350 [expr {$sae_pad - 575}] 550 [expr {$sae_pad + 145}]
via via2 $track_a $sae_pad

# SAEB, up track B
gate $poly_left 1530 $t3
gate_pad $gap_pad $t3
rect m1 670 [expr {$t3 - 105}] 1100 [expr {$t3 + 105}]
via via1 $track_b $t3
rect m2 800 [expr {$t3 - 145}] 1000 [expr {$t3 + 575}]
set saeb_line [expr {$t3 + 300}]
via via2 $track_b $saeb_line

# MFN1, OUTP across to column R
gate $poly_left 950 $t5
gate_pad $gap_pad $t5
rect m1 670 [expr {$t5 - 85}] 1850 [expr {$t5 + 85}]

# column R
rect m1 1650 [expr {$s1 - 130}] 1850 [expr {$t5 + 85}]

# low PMOS supply
rect m1 1000 [expr {$vdd_low - 85}] 1460 [expr {$vdd_low + 85}]
rect m1 1240 [expr {$vdd_low - 145}] 1460 [expr {$vdd_low + 145}]
via via1 $track_c $vdd_low

# sense of MTN on track A
rect m1 345 [expr {$t0 - 145}] 800 [expr {$t0 + 145}]
via via1 $track_a $t0

# store across, down track B to the latch inverter gates
rect m1 345 [expr {$t2 - 85}] 1430 [expr {$t2 + 85}]
rect m1 350 [expr {$t2 - 130}] 510 [expr {$t2 + 130}]
rect m1 1270 [expr {$t2 - 130}] 1430 [expr {$t2 + 130}]
rect m1 790 [expr {$t2 - 145}] 1010 [expr {$t2 + 145}]
via via1 $track_b $t2
rect m2 800 [expr {$s3 - 145}] 1000 [expr {$t2 + 145}]

# sense of MTP and MSP across to track A
# These rows end at the PMOS contact, with its metal1 end cap upward, to keep clear of column R.
foreach y [list $t4 $t9] {
    rect m1 345 [expr {$y - 85}] 1430 [expr {$y + 85}]
    rect m1 1270 [expr {$y - 130}] 1430 [expr {$y + 130}]
    rect m1 345 [expr {$y - 145}] 555 [expr {$y + 145}]
    via via1 $track_a $y
}

# VSS of MFN1 and MSN2
rect m1 0 [expr {$t6 - 85}] 560 [expr {$t6 + 85}]

# TRIP INVERTER AND PRECHARGE
# MSP is three fingers of 0.5 um between sense and VDD, because a single 1.5 um strip would bring
# its pSD within 0.31 um of the mirrored neighbour's. The two NMOS of the stack share the outer
# fingers' gates. A spine right of the strip ties all three to the bitline at the MPRE drain, so the
# stub starts at the top row and crosses none of the metal3 lines.
rect pdiff $p_left [expr {$t5 - 100}] $p_wide [expr {$t13 + 150}]
foreach y [list $t7 $t9 $t11 $t13] {
    contact pdc $p_contact $y
}
gate 1020 1900 $t6
gate $poly_left 1900 $t8
gate $poly_left 1900 $t10
rect poly 1770 [expr {$t6 - 65}] 1900 [expr {$t11 + 150}]
gate_pad 1920 $t11
rect m1 1840 [expr {$t11 - 130}] 2000 [expr {$t13 + 105}]

foreach y [list $t7 $t11] {
    rect m1 1240 [expr {$y - 85}] 1620 [expr {$y + 85}]
    rect m1 1240 [expr {$y - 145}] 1460 [expr {$y + 145}]
    via via1 $track_c $y
}

# sense of MSN1 on track A
rect m1 345 [expr {$n_top - 305}] 555 [expr {$n_top + 130}]
via via1 $track_a [expr {$n_top - 110}]

# MPRE, 0.65 um
rect pdiff $pre_left [expr {$t12 - 300}] $p_wide [expr {$t13 + 150}]
gate 400 1880 $t12
gate_pad $left_pad $t12
rect m1 345 [expr {$t12 - 145}] 700 [expr {$t12 + 145}]
via via1 $track_a $t12
rect m2 350 [expr {$t12 - 145}] 550 [expr {$t12 + 575}]
via via2 $track_a $t12

rect m1 790 [expr {$t13 - 105}] 2000 [expr {$t13 + 105}]
via via1 $stub_x $t13

# METAL2 TRACKS
rect m2 350 [expr {$t0 - 145}] 550 [expr {$n_top + 35}]
rect m2 1250 765 1450 [expr {$t11 + 145}]
rect m2 840 [expr {$t13 - 145}] 1040 $stub_top

# VSS RAIL
# Metal1 on the left edge, shared with the mirrored neighbour, with its via stack to the VSS line.
# The vias sit 115 nm in from the edge so they keep 0.23 um from the neighbour's.
rect m1 0 660 160 [expr {$t6 + 85}]
rect m1 0 [expr {$s2 - 145}] 320 [expr {$s2 + 145}]
via via1 210 $s2
rect m2 0 [expr {$s2 - 360}] 315 [expr {$s2 + 360}]
via via2 210 $s2

# METAL3 LINES
set vdd_line $t8
via via2 $track_c $vdd_line
foreach y [list $s2 $sae_pad $saeb_line $vdd_line $t12] {
    rect m3 0 [expr {$y - 150}] $width [expr {$y + 150}]
}

# PORTS
tag RBL m2 840 [expr {$height - 400}] 1040 [expr {$height - 200}] signal
tag PCH_B m3 0 [expr {$t12 - 150}] 200 [expr {$t12 + 150}] signal
tag SAE m3 0 [expr {$sae_pad - 150}] 200 [expr {$sae_pad + 150}] signal
tag SAEB m3 0 [expr {$saeb_line - 150}] 200 [expr {$saeb_line + 150}] signal
tag OUTN m2 350 0 550 200 signal
tag OUTP m2 800 0 1000 200 signal
tag VDD m3 0 [expr {$vdd_line - 150}] 200 [expr {$vdd_line + 150}] power
tag VSS m3 0 [expr {$s2 - 150}] 200 [expr {$s2 + 150}] ground

puts "rbl_sense height $height nm"

# OUTPUT

file mkdir $out
cd $out
save rbl_sense
gds write rbl_sense
quit -noprompt
