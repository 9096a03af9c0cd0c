# Drawing helpers of the Magic scripts, with coordinates in nm. Each script sets ports to its
# schematic's port order before it tags a port.

proc rect {layer x1 y1 x2 y2} {
    box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
    paint $layer
}

# a label, made a port of the given use unless the use is empty
proc tag {name layer x1 y1 x2 y2 {use ""}} {
    global ports
    box [expr {$x1 / 1000.0}]um [expr {$y1 / 1000.0}]um [expr {$x2 / 1000.0}]um [expr {$y2 / 1000.0}]um
    label $name c $layer
    if {$use ne ""} {
        port make [expr {[lsearch -exact $ports $name] + 1}]
        port use $use
    }
}
