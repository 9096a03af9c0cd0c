drc off
snap internal

set width 4340
set height 2020
set rows 16
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# port order of the schematic
set ports {}
foreach prefix {WWL RWL0_ RWL1_} {
    for {set row 0} {$row < $rows} {incr row} { lappend ports $prefix$row }
}
lappend ports RBL0 RBL1 WBL WBLB VPWR VSS

source [file join [file dirname [info script]] draw.tcl]

proc both {layer x1 y1 x2 y2} {
    global width height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] [expr {$height - $y1}]
}

# BITCELL
# The cell is point symmetric about its centre. Only the left half (WBLB, read port 0) is
# listed, and the right half (WBL, read port 1) is its image. The bitline and supply contacts
# on the top and bottom edges are shared with the mirrored row, so their shapes run past the cell.

load bitcell -silent

# wells
rect nwell 1400 0 2940 $height

# pull-down, write access and read stack diffusion (0.30 um at contacts)
both ndiff 790 -150 1090 150
both ndiff 840 150 1040 420
both ndiff 790 420 1090 1290
both ndiff 840 1290 1040 1870
both ndiff 790 1870 1090 2170

# pull-up diffusion
both pdiff 1710 420 2010 720
both pdiff 1785 720 1935 990
both pdiff 1710 990 2010 1290

# gates
both poly 330 220 1220 350
both poly 330 135 630 435
both poly 610 790 2115 920
both poly 1160 790 1290 1490
both poly 660 1360 1710 1490
both poly 1710 1360 2010 1660
both poly 180 1670 1220 1800
both poly 180 1585 480 1885

# contacts
both ndc 860 -80 1020 80
both ndc 860 490 1020 650
both ndc 860 1060 1020 1220
both ndc 860 1940 1020 2100
both pdc 1780 490 1940 650
both pdc 1780 1060 1940 1220
both pc 400 205 560 365
both pc 250 1655 410 1815
both pc 1780 1430 1940 1590

# local metal 1
both m1 810 -105 1905 105
both m1 280 150 610 450
both m1 810 430 2250 650
both m1 2250 430 2610 620
both m1 810 1035 1495 1245
both m1 1730 905 2610 1115
both m1 1730 905 1990 1220
both m1 200 1590 620 1815
both m1 830 1810 1050 2230

# via 1
both via1 365 185 565 385
both via1 365 1600 565 1800
both via1 840 1920 1040 2120
both via1 1250 1040 1450 1240
both via1 1660 -100 1860 100
both via1 2070 910 2270 1110

# bitline, shield and wordline pad metal 2
both m2 0 0 100 $height
both m2 840 0 1040 $height
both m2 1250 0 1450 $height
both m2 1660 0 1860 $height
both m2 2070 0 2270 $height
both m2 360 140 570 1155
both m2 310 1455 630 1910

# wordlines
both via2 365 910 565 1110
both via2 365 1600 565 1800
both m3 0 910 $width 1110
both m3 0 1600 $width 1800

tag q m1 2400 1400 2560 1500
tag qb m1 1780 500 1940 600

# COLUMN

load column -silent

for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [expr {$row * $height / 1000.0}]um
    } else {
        getcell bitcell v child 0 0 parent 0 [expr {($row + 1) * $height / 1000.0}]um
    }
    identify xcell$row
}

# supply and bitline tracks over the whole column, with the edge shields widened to full width
set top [expr {$rows * $height}]
foreach {x1 x2} {-100 100 1250 1450 2070 2270 2890 3090 4240 4440} {
    rect m2 $x1 -760 $x2 [expr {$top + 760}]
}
foreach {x1 x2} {840 1040 1660 1860 2480 2680 3300 3500} {
    rect m2 $x1 -150 $x2 [expr {$top + 150}]
}

# TIE ROWS
# One row of substrate and well ties at each end keeps every N+ area within 16.2 um of a
# substrate tie (LU.b), so the cells themselves carry no ties.
proc beyond {end sign distance} {
    expr {$end + $sign * $distance}
}

proc tie {end sign} {
    set y [list beyond $end $sign]
    rect nwell 1400 [{*}$y 0] 2940 [{*}$y 1000]
    rect psd 200 [{*}$y 440] 1100 [{*}$y 760]
    rect psd 3240 [{*}$y 440] 4140 [{*}$y 760]
    rect nsd 1700 [{*}$y 440] 2640 [{*}$y 760]
    rect psc 270 [{*}$y 520] 1030 [{*}$y 680]
    rect psc 3310 [{*}$y 520] 4070 [{*}$y 680]
    rect nsc 1770 [{*}$y 520] 2570 [{*}$y 680]
    rect m1 -105 [{*}$y 450] 1495 [{*}$y 750]
    rect m1 1675 [{*}$y 450] 2665 [{*}$y 750]
    rect m1 2845 [{*}$y 450] 4445 [{*}$y 750]
    foreach {x1 x2} {-100 100 1250 1450 2070 2270 2890 3090 4240 4440} {
        rect via1 $x1 [{*}$y 500] $x2 [{*}$y 700]
    }

    # Join the two halves of the substrate tie in metal here, across the VPWR track. Inside
    # the cells they meet only through the substrate.
    rect m3 -100 [{*}$y 450] 4440 [{*}$y 750]
    foreach {x1 x2} {-100 100 1250 1450 2890 3090 4240 4440} {
        rect via2 $x1 [{*}$y 500] $x2 [{*}$y 700]
    }
}
tie 0 -1
tie $top 1

# PORTS

set middle [expr {$top / 2}]
tag RBL0 m2 840 [expr {$middle - 100}] 1040 [expr {$middle + 100}] signal
tag WBLB m2 1660 [expr {$middle - 100}] 1860 [expr {$middle + 100}] signal
tag WBL m2 2480 [expr {$middle - 100}] 2680 [expr {$middle + 100}] signal
tag RBL1 m2 3300 [expr {$middle - 100}] 3500 [expr {$middle + 100}] signal
tag VPWR m2 2070 [expr {$middle - 100}] 2270 [expr {$middle + 100}] power
tag VSS m2 1250 [expr {$middle - 100}] 1450 [expr {$middle + 100}] ground

for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    if {$row % 2 == 0} {
        set read0 1600
        set read1 220
    } else {
        set read0 220
        set read1 1600
    }
    rect m3 0 [expr {$base + 910}] $width [expr {$base + 1110}]
    tag WWL$row m3 0 [expr {$base + 910}] 200 [expr {$base + 1110}] signal
    rect m3 0 [expr {$base + $read0}] $width [expr {$base + $read0 + 200}]
    tag RWL0_$row m3 0 [expr {$base + $read0}] 200 [expr {$base + $read0 + 200}] signal
    rect m3 0 [expr {$base + $read1}] $width [expr {$base + $read1 + 200}]
    tag RWL1_$row m3 0 [expr {$base + $read1}] 200 [expr {$base + $read1 + 200}] signal
}

# OUTPUT

file mkdir $out
cd $out
load bitcell
save bitcell
load column
save column
gds write column
quit -noprompt
