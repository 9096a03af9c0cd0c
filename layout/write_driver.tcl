drc off
snap internal

set width 4340
set height 4000
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# port order of the schematic
set ports {D WDEN WBL WBLB VDD VSS}

source [file join [file dirname [info script]] draw.tcl]

load write_driver -silent

# WELLS
# The well runs 310 nm past both sides so that it encloses the end devices by NW.c in the cell
# alone. Abutted slices overlap it with their own well on the same supply.
rect nwell -310 2370 [expr {$width + 310}] $height

# NMOS ROW
# The data inverter is on the left. The strip to its right holds the pull-downs, the equalizer,
# the tail and the local inverter, with WBLB and WBL contacted under their stubs. The 0.15 um
# devices take 140 nm between contact and gate so that their 0.30 um contact pads stay 70 nm off
# the gate (Gat.d).
rect ndiff 105 1660 405 1960
rect ndiff 405 1735 675 1885
rect ndiff 675 1660 975 1960
rect ndiff 1185 1560 3665 2060
rect ndiff 2885 1360 3665 1560
rect ndiff 3665 1735 3935 1885
rect ndiff 3935 1660 4235 1960

# PMOS ROW
# The PMOS row shares the gate columns of the NMOS row, except that WDEN and its complement trade
# places between the equalizer and the tail or header. The pads at both ends are stretched towards
# the device at the far end, so that the pSD of abutted slices meets without a notch (pSD.b).
rect pdiff 105 2680 975 2980
rect pdiff 105 2980 405 3100
rect pdiff 1185 2890 4235 3190
rect pdiff 3935 2680 4235 2890
rect pdiff 1875 2830 2465 3330
rect pdiff 2885 3190 3665 3290

# GATES
# data inverter, shared with the pull-downs through the bar below the NMOS row
rect poly 475 955 605 3160
rect poly 475 955 1440 1085
rect poly 1440 870 1740 1170
rect poly 1525 870 1655 3370

# WDEN complement to the equalizer NMOS, and WDEN to the equalizer PMOS
rect poly 2105 1380 2235 2130
rect poly 2020 2130 2320 2430
rect poly 2105 2650 2235 3780

# data complement
rect poly 2685 1380 2815 3370
rect poly 2600 2490 2900 2790

# WDEN to the tail, WDEN complement to the header
rect poly 3195 955 3325 2240
rect poly 3195 2720 3325 3470
rect poly 3110 2420 3410 2720

# WDEN to the local inverter, joined to the tail gate below and the equalizer PMOS above
rect poly 3735 955 3865 3780
rect poly 2895 955 3865 1085
rect poly 2895 870 3195 1170
rect poly 2105 3650 3865 3780

# DIFFUSION CONTACTS
foreach x {255 825} {
    rect ndc [expr {$x - 80}] 1730 [expr {$x + 80}] 1890
    rect pdc [expr {$x - 80}] 2750 [expr {$x + 80}] 2910
}
foreach x {1335 1845 2495 3005 3515 4085} {
    rect ndc [expr {$x - 80}] 1730 [expr {$x + 80}] 1890
    rect pdc [expr {$x - 80}] 2960 [expr {$x + 80}] 3120
}

# POLY CONTACTS
rect pc 1510 940 1670 1100
rect pc 2965 940 3125 1100
rect pc 2090 2200 2250 2360
rect pc 2670 2560 2830 2720
rect pc 3180 2490 3340 2650

# TIES
# substrate ties under the VSS rail, well tie above the data inverter
rect psd 200 460 1100 780
rect psd 3240 460 4140 780
rect psc 270 540 1030 700
rect psc 3310 540 4070 700
rect nsd 150 3310 950 3610
rect nsc 220 3380 880 3540

# VSS
rect m1 0 470 $width 730
rect m1 175 470 335 1940
rect m1 3435 470 3595 1940
rect m1 3385 1730 3645 1890

# D
rect m1 1460 910 2320 1130

# WDEN
rect m1 2830 910 3250 1130

# TAIL
rect m1 1255 1310 3085 1470
rect m1 1255 1310 1415 1940
rect m1 2925 1310 3085 1940

# DATA COMPLEMENT
rect m1 745 1680 905 2960
rect m1 685 2560 2880 2720

# WDEN COMPLEMENT
rect m1 2040 2200 4215 2360
rect m1 4005 1680 4165 3170
rect m1 3180 2190 3340 2700

# HEAD
rect m1 1255 2910 1415 3560
rect m1 2925 2910 3085 3560
rect m1 1255 3400 3085 3560

# VDD
rect m1 175 2700 335 3590
rect m1 170 3330 930 3590
rect m1 3385 2960 3645 3120
rect m1 3435 2960 3595 3870
rect m1 3435 3630 4160 3870

# BITLINE PADS
rect m1 1610 1700 1975 2010
rect m1 2365 1700 2730 2010
rect m1 1610 2940 1975 3200
rect m1 2365 2940 2730 3200

# VIA 1
rect via1 1660 1760 1860 1960
rect via1 2480 1760 2680 1960
rect via1 1660 2970 1860 3170
rect via1 2480 2970 2680 3170
rect via1 2070 920 2270 1120
rect via1 2890 920 3090 1120
foreach x {220 3910} {
    rect via1 $x 500 [expr {$x + 200}] 700
}
rect via1 220 3360 420 3560
rect via1 3910 3650 4110 3850

# METAL 2
# Bitline stubs run up through the column's tie row and overlap its bitline ends by 150 nm.
rect m2 1660 1710 1860 5000
rect m2 2480 1710 2680 5000
rect m2 2070 0 2270 1170
rect m2 2890 870 3090 2150
rect m2 170 350 470 850
rect m2 3860 350 4160 850
rect m2 170 3310 470 3900
rect m2 3860 3450 4160 3950

# VIA 2
foreach x {220 3910} {
    rect via2 $x 520 [expr {$x + 200}] 720
    rect via2 $x 3650 [expr {$x + 200}] 3850
}
rect via2 2890 1900 3090 2100

# METAL 3 LINES
rect m3 0 470 $width 770
rect m3 0 1900 $width 2100
rect m3 0 3600 $width 3900

# PORTS
tag D m2 2070 0 2270 200 signal
tag WDEN m3 0 1900 200 2100 signal
tag WBL m2 2480 2400 2680 2600 signal
tag WBLB m2 1660 2400 1860 2600 signal
tag VDD m3 0 3600 200 3900 power
tag VSS m3 0 470 200 770 ground

# OUTPUT

file mkdir $out
cd $out
save write_driver
gds write write_driver
quit -noprompt
