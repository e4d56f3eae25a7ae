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

# Orientation as Magic's getcell takes it: v mirrors top to bottom, h left to right
proc place {cell x y {orientation ""}} {
    box values $x $y $x $y
    getcell $cell {*}$orientation child 0 0 parent $x $y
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

# A placed single-finger device's own wiring: its source and drain strips jogged out to m2 lanes below it,
# its guard ring to a lane on its left, its gate's upper poly contact up to via1, and metal on the lower
# poly contact, which is below the least area on its own. It returns where each lane (source, drain,
# ring) starts, as x and top, and where the gate's m2 starts; the caller runs them to its buses.
proc device_pins {cell x y width} {
    lassign [bounds $cell] cell_left cell_bottom cell_right cell_top
    set jog [expr {$y + $cell_bottom - 0.6}]
    set ends {}
    foreach side {-1 1} {
        if {$side < 0} {
            lassign [found $cell m1 $cell_left -0.005 -0.005 0.005] strip_left
            set strip [expr {$strip_left + 0.115}]
        } else {
            lassign [found $cell m1 0.005 -0.005 $cell_right 0.005] - - strip_right
            set strip [expr {$strip_right - 0.115}]
        }
        lassign [found $cell m1 [expr {$strip - 0.005}] [expr {$cell_bottom + 0.5}] [expr {$strip + 0.005}] $cell_top] - strip_bottom - strip_top
        set strip [expr {$x + $strip}]
        set lane [expr {$x + $side * 0.9}]
        rect m1 [expr {$strip - 0.13}] [expr {$y + $strip_bottom}] [expr {$strip + 0.13}] [expr {$y + $strip_top}]
        rect m2 [expr {$strip - 0.13}] [expr {$jog - 0.13}] [expr {$strip + 0.13}] [expr {$y + $strip_top}]
        rect via1 [expr {$strip - 0.13}] [expr {$y + $strip_bottom + 0.05}] [expr {$strip + 0.13}] [expr {$y + $strip_top - 0.05}]
        rect m2 [expr {min($strip, $lane) - 0.13}] [expr {$jog - 0.13}] [expr {max($strip, $lane) + 0.13}] [expr {$jog + 0.13}]
        lappend ends [list $lane [expr {$jog + 0.13}]]
    }

    lassign [found $cell m1 $cell_left $cell_bottom $cell_right [expr {$cell_bottom + 0.45}]] ring_left ring_bottom - ring_top
    set ring [expr {$y + ($ring_bottom + $ring_top) / 2.0}]
    set ring_lane [expr {$x - 2.0}]
    rect m1 [expr {$ring_lane - 0.16}] [expr {$y + $ring_bottom}] [expr {$x + $ring_left + 0.1}] [expr {$y + $ring_top}]
    via1 $ring_lane $ring

    lassign [found $cell m1 -0.5 [expr {$width / 2.0 + 0.05}] 0.5 $cell_top] pad_left pad_bottom pad_right
    set pad [expr {$x + ($pad_left + $pad_right) / 2.0}]
    set base [expr {$y + $pad_bottom}]
    rect m1 [expr {$pad - 0.16}] $base [expr {$pad + 0.16}] [expr {$base + 0.45}]
    rect via1 [expr {$pad - 0.13}] [expr {$base + 0.06}] [expr {$pad + 0.13}] [expr {$base + 0.32}]

    lassign [found $cell m1 -0.5 [expr {$ring_top + 0.01}] 0.5 [expr {-$width / 2.0 - 0.05}]] pad_left pad_bottom pad_right pad_top
    rect m1 [expr {$x + $pad_left}] [expr {$y + $pad_bottom - 0.1}] [expr {$x + $pad_right}] [expr {$y + $pad_top}]
    lappend ends [list $ring_lane $ring]
    return [dict create ends $ends pad $pad base $base]
}
