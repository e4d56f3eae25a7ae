# Drawing steps shared by the layout scripts

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The generator's layers found in a box of a cell, as a bounding box
proc found {cell layer x1 y1 x2 y2} {
    pushstack $cell
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    popstack
    return $bounds
}

proc bounds {cell} {
    pushstack $cell
    select top cell
    set bounds [box values]
    select clear
    popstack
    return $bounds
}

proc generate {cell device parameters} {
    if {[cellname list exists $cell] != 0} {
        return
    }
    # The generators work in internal units
    set saved [units]
    units internal
    cellname create $cell
    pushstack $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    popstack
    units {*}$saved
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# An m2 lane ends on its bus, which lies on m3 or m4
proc land {x y layers} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {[lsearch $layers m3] < 0} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
}
