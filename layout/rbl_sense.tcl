drc off
snap internal

set width 2170
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# port order of the schematic
set ports {RBL PCH_B SAE SAEB OUTN OUTP VDD VSS}

source [file join [file dirname [info script]] draw.tcl]

# Diffusion and poly contacts are drawn at the cut size, vias at 200 nm (190 nm cut).
proc contact {layer cx cy} {
    rect $layer [expr {$cx - 80}] [expr {$cy - 80}] [expr {$cx + 80}] [expr {$cy + 80}]
}

proc via {layer cx cy} {
    rect $layer [expr {$cx - 100}] [expr {$cy - 100}] [expr {$cx + 100}] [expr {$cy + 100}]
}

# via1 and via2 stacked, with metal2 long enough to enclose both
proc stack {cx cy} {
    via via1 $cx $cy
    rect m2 [expr {$cx - 100}] [expr {$cy - 145}] [expr {$cx + 100}] [expr {$cy + 145}]
    via via2 $cx $cy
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

# diffusion contact pad of 300 nm with its contact
proc diff_pad {layer x1 x2 cx cy} {
    rect $layer $x1 [expr {$cy - 150}] $x2 [expr {$cy + 150}]
    contact [expr {$layer eq "ndiff" ? "ndc" : "pdc"}] $cx $cy
}

load rbl_sense -silent

# COLUMNS
# The NMOS strip is on the left and the PMOS strip in the well on the right, both running up the
# cell in the same order, so most gate lines cross both and the OUTP, store and sense contacts
# each sit in one row. Gate pads go in the gap between the strips or right of the PMOS strip.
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
set well_left 890
set poly_left 100

# The transmission gate rows run on a PMOS strip moved right, so that the SAEB line can step from
# the NMOS gate below to the PMOS gate above through the gap.
set shift_left 1470
set shift_right 1620
set shift_pad 1320
set shift_contact 1470
set jog_left 980
set jog_right 1110
set right_pad 1840
set right_via 1755

# metal2 tracks
set track_outn 450
set track_store 490
set track_outp 950
set track_sae 900
set track_vdd 1340
set stub_x 940

# ROWS
# Contact rows and gate rows alternate at 420 nm. Row 3 is the diffusion break, and row 11 sits
# 40 nm higher so the SAE pad's metal1 clears the store via below it.
set pitch 420
set r0 1500
for {set row 1} {$row <= 20} {incr row} {
    set r$row [expr {[set r[expr {$row - 1}]] + $pitch + ($row == 11 ? 40 : 0)}]
}
set pre_left 1050
set pre_bottom [expr {$r19 - 300}]
set well_top [expr {$r20 + 150 + 310}]
set height [expr {$well_top + 400}]
set stub_top [expr {$height + 5000}]

# WELLS AND TIES
# One substrate tie and one well tie at the bottom edge serve the whole cell (LU.a, LU.b).
rect nwell $well_left 460 $width $well_top
rect nwell [expr {$pre_left - 310}] [expr {$pre_bottom - 310}] $well_left $well_top

rect psd 200 500 600 1000
contact psc 400 750
rect m1 0 660 560 840

rect nsd $p_left 700 $p_mid 1120
contact nsc $p_contact 910
rect m1 1150 765 1520 1055

# DIFFUSION
# NMOS: OUTN, VSS | OUTP, VSS, hold, store, sense, stack, VSS
rect ndiff $n_left [expr {$r0 - 150}] $n_channel [expr {$r2 + 150}]
rect ndiff $n_left [expr {$r4 - 150}] $n_channel [expr {$r16 + 150}]
foreach y [list $r0 $r2 $r4 $r6 $r10 $r12 $r16] {
    diff_pad ndiff $n_left $n_pad $n_contact $y
}

# PMOS: OUTN, VDD | OUTP, VDD, hold, store, sense, VDD, sense, VDD, RBL
rect pdiff $p_left [expr {$r0 - 150}] $p_mid [expr {$r2 + 150}]
rect pdiff $p_left [expr {$r4 - 150}] $p_mid [expr {$r6 + 150}]
rect pdiff $p_left [expr {$r6 + 150}] $p_narrow [expr {$r8 + 75}]
rect pdiff $p_left [expr {$r8 - 75}] $shift_right [expr {$r8 + 75}]
rect pdiff $shift_left [expr {$r8 - 75}] $shift_right [expr {$r12 - 150}]
rect pdiff $p_left [expr {$r12 - 150}] $p_wide [expr {$r20 + 150}]
rect pdiff $pre_left $pre_bottom $p_wide [expr {$r20 + 150}]
foreach y [list $r0 $r2 $r4 $r6 $r12 $r14 $r16 $r18 $r20] {
    contact pdc $p_contact $y
}
diff_pad pdiff $shift_pad $shift_right $shift_contact $r10

# GATES
# OUTP (MON, MOP), store (MLN, MLP), OUTP (MFN1, MFP1)
foreach y [list $r1 $r5 $r7] end [list 1680 1680 1530] {
    gate $poly_left $end $y
    gate_pad $gap_pad $y
}

# SAEB runs from MFN2 over the jog to MTP, and takes its pad right of MTP.
gate $poly_left $jog_right $r9
rect poly $jog_left [expr {$r9 - 65}] $jog_right [expr {$r11 + 65}]
gate $jog_left $right_pad $r11
gate_pad $right_pad $r11

# SAE has a pad of its own on each side, MFP2 right of the strip and MTN in the gap.
gate [expr {$jog_right + 180}] $right_pad $r9
gate_pad $right_pad $r9
gate $poly_left $gap_pad $r11
set sae_pad 650
gate_pad $sae_pad $r11

# RBL on MSN1, MSN2 and the three MSP fingers, joined by a spine in the gap with its pad on the
# top finger's line
foreach y [list $r13 $r15] {
    gate $poly_left 1880 $y
}
set rbl_pad 800
gate [expr {$rbl_pad - 150}] 1880 $r17
rect poly $jog_left [expr {$r13 - 65}] $jog_right [expr {$r17 + 65}]
gate_pad $rbl_pad $r17
rect poly [expr {$rbl_pad - 150}] [expr {$r17 - 150}] $jog_right [expr {$r17 + 150}]

# PCH_B on MPRE
set pch_pad 550
gate [expr {$pch_pad - 150}] 1880 $r19
gate_pad $pch_pad $r19

# OUTN
rect m1 345 [expr {$r0 - 85}] 1480 [expr {$r0 + 85}]
rect m1 345 [expr {$r0 - 145}] 555 [expr {$r0 + 145}]
via via1 $track_outn $r0
rect m2 350 0 550 [expr {$r0 + 145}]

# OUTP
# The pin runs up the gap to the keeper gate and picks up the inverter gate and both drains.
foreach y [list $r1 $r7] {
    rect m1 670 [expr {$y - 105}] 1100 [expr {$y + 105}]
    via via1 $track_outp $y
}
rect m1 345 [expr {$r4 - 85}] 1480 [expr {$r4 + 85}]
rect m1 350 [expr {$r4 - 130}] 510 [expr {$r4 + 130}]
rect m1 1270 [expr {$r4 - 130}] 1430 [expr {$r4 + 130}]
rect m1 805 [expr {$r4 - 105}] 1270 [expr {$r4 + 105}]
via via1 $track_outp $r4
rect m2 [expr {$track_outp - 100}] 0 [expr {$track_outp + 100}] [expr {$r7 + 145}]

# STORE
rect m1 340 [expr {$r5 - 105}] 930 [expr {$r5 + 105}]
via via1 $track_store $r5
rect m1 340 [expr {$r10 - 105}] 645 [expr {$r10 + 105}]
rect m1 345 [expr {$r10 - 85}] 1550 [expr {$r10 + 85}]
rect m1 [expr {$shift_contact - 80}] [expr {$r10 - 130}] [expr {$shift_contact + 80}] [expr {$r10 + 130}]
rect m1 350 [expr {$r10 - 130}] 510 [expr {$r10 + 130}]
via via1 $track_store $r10
rect m2 [expr {$track_store - 100}] [expr {$r5 - 145}] [expr {$track_store + 100}] [expr {$r10 + 145}]

# SAE AND SAEB
# Each line sits at the far end of the metal2 its pads need for area anyway, which keeps the
# metal3 lines apart. SAE stops 40 nm under row 10 so its metal2 clears the SAEB pad's.
set sae_line [expr {$r10 - 40}]
set saeb_line [expr {$r11 + 475}]
set pad_m1_left [expr {$right_via - 150}]
foreach y [list $r9 $r11] {
    rect m1 $pad_m1_left [expr {$y - 105}] 2040 [expr {$y + 105}]
    via via1 $right_via $y
}
rect m2 [expr {$right_via - 100}] [expr {$r9 - 195}] [expr {$right_via + 100}] [expr {$sae_line + 145}]
via via2 $right_via $sae_line
rect m2 [expr {$right_via - 100}] [expr {$r11 - 145}] [expr {$right_via + 100}] [expr {$saeb_line + 145}]
via via2 $right_via $saeb_line
rect m1 520 [expr {$r11 - 105}] 1050 [expr {$r11 + 105}]
via via1 $track_sae $r11
rect m2 [expr {$track_sae - 100}] [expr {$sae_line - 145}] [expr {$track_sae + 100}] [expr {$r11 + 145}]
via via2 $track_sae $sae_line

# SENSE
# MTN, MTP and the first MSP finger share row 12, and a column in the gap brings in the middle
# finger's drain.
rect m1 345 [expr {$r12 - 85}] 1480 [expr {$r12 + 85}]
rect m1 350 [expr {$r12 - 130}] 510 [expr {$r12 + 130}]
rect m1 760 [expr {$r16 - 85}] 1480 [expr {$r16 + 85}]
rect m1 760 [expr {$r12 - 85}] 920 [expr {$r16 + 85}]

# RBL
rect m1 640 [expr {$r17 - 105}] 1090 [expr {$r17 + 105}]
via via1 $stub_x $r17
rect m1 790 [expr {$r20 - 105}] 1480 [expr {$r20 + 105}]
via via1 $stub_x $r20
rect m2 840 [expr {$r17 - 145}] 1040 $stub_top

# PCH_B
# The via's metal2 runs out to the left edge and merges with the mirrored neighbour's PCH_B.
rect m1 345 [expr {$r19 - 145}] 700 [expr {$r19 + 145}]
stack 450 $r19
rect m2 0 [expr {$r19 - 145}] 550 [expr {$r19 + 145}]

# VDD
# The well tie and the contacts below the transmission gate, and those above it, are joined on
# metal1 right of the strip. A metal2 spine from row 8 to row 14 joins the two groups, which keeps
# it off the OUTP pin and the RBL stub.
set vdd_line $r5
foreach y [list $r2 $r6] {
    rect m1 1230 [expr {$y - 145}] 1860 [expr {$y + 145}]
}
rect m1 1700 765 1860 [expr {$r8 + 105}]
rect m1 1150 765 1860 1055
rect m1 1190 [expr {$r8 - 105}] 1860 [expr {$r8 + 105}]
via via1 $track_vdd $r8
rect m1 $pad_m1_left [expr {$vdd_line - 105}] 2040 $r6
via via1 $right_via $vdd_line
rect m2 [expr {$right_via - 100}] [expr {$vdd_line - 360}] [expr {$right_via + 100}] [expr {$vdd_line + 360}]
via via2 $right_via $vdd_line
foreach y [list $r14 $r18] {
    rect m1 1230 [expr {$y - 145}] 1860 [expr {$y + 145}]
}
rect m1 1700 $r14 1860 $r18
via via1 $track_vdd $r14
rect m2 [expr {$track_vdd - 100}] [expr {$r8 - 145}] [expr {$track_vdd + 100}] [expr {$r14 + 145}]

# VSS
# Metal1 on the left edge, shared with the mirrored neighbour, with its via stack to the VSS line.
# The vias sit 115 nm in from the edge so they keep 0.23 um from the neighbour's.
foreach y [list $r2 $r6 $r16] {
    rect m1 0 [expr {$y - 85}] 560 [expr {$y + 85}]
    rect m1 350 [expr {$y - 130}] 510 [expr {$y + 130}]
}
rect m1 0 660 160 [expr {$r16 + 85}]
rect m1 0 [expr {$r2 - 145}] 510 [expr {$r2 + 145}]
via via1 210 $r2
rect m2 0 [expr {$r2 - 360}] 315 [expr {$r2 + 360}]
via via2 210 $r2

# METAL3 LINES
foreach y [list $r2 $vdd_line $sae_line $saeb_line $r19] {
    rect m3 0 [expr {$y - 150}] $width [expr {$y + 150}]
}

# PORTS
tag RBL m2 840 [expr {$height - 400}] 1040 [expr {$height - 200}] signal
tag PCH_B m3 0 [expr {$r19 - 150}] 200 [expr {$r19 + 150}] signal
tag SAE m3 0 [expr {$sae_line - 150}] 200 [expr {$sae_line + 150}] signal
tag SAEB m3 0 [expr {$saeb_line - 150}] 200 [expr {$saeb_line + 150}] signal
tag OUTN m2 350 0 550 200 signal
tag OUTP m2 850 0 1050 200 signal
tag VDD m3 0 [expr {$vdd_line - 150}] 200 [expr {$vdd_line + 150}] power
tag VSS m3 0 [expr {$r2 - 150}] 200 [expr {$r2 + 150}] ground

puts "rbl_sense height $height nm"

# OUTPUT

file mkdir $out
cd $out
save rbl_sense
gds write rbl_sense
quit -noprompt
