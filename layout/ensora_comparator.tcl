# Ensora comparator, drawn by Magic with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ensora_comparator.tcl

# Capacitors in um
set input_side 22
set step_width 3.04
set step_length 3.04

# Devices in row order: generator, width, length, gate, left, right. The two stages are copies, so each
# pair of their devices sits side by side in the same orientation, between dummies, so that the second
# stage trips where the first rests when zeroed. The devices on first and second come first, so that
# these starved nodes have short buses.
set devices {
    {nfet_01v8_lvt 0.42 0.15 vssa vssa vssa}
    {nfet_01v8_lvt 0.42 0.15 gate first foot1}
    {nfet_01v8_lvt 0.42 0.15 first second foot2}
    {nfet_01v8_lvt 0.42 0.15 vssa vssa vssa}
    {pfet_01v8_lvt 0.42 0.35 vdda vdda vdda}
    {pfet_01v8_lvt 0.42 0.35 gate first source1}
    {pfet_01v8_lvt 0.42 0.35 first second source2}
    {pfet_01v8_lvt 0.42 0.35 vdda vdda vdda}
    {nfet_01v8_lvt 0.42 0.15 zero gate first}
    {nfet_01v8 2 0.15 pre first vssa}
    {pfet_01v8 0.42 0.15 en second vdda}
    {pfet_01v8 0.84 0.25 second out vdda}
    {nfet_01v8 0.42 0.15 second out vssa}
    {nfet_01v8 0.42 0.15 vbn foot1 vssa}
    {nfet_01v8 0.42 0.15 en foot2 vssa}
    {nfet_01v8 0.42 0.15 pre source1 first}
    {pfet_01v8 2 1 vdda vdda vdda}
    {pfet_01v8 2 1 vbp source1 vdda}
    {pfet_01v8 2 1 vbp source2 vdda}
    {pfet_01v8 2 1 vdda vdda vdda}
}

# Buses: below the row for sources and drains, above it for gates; a net on both is strapped at the east end.
# The gate buses lie between the input and the rails, since coupling from en or zero would add to the threshold step.
set lower {second first in gate vdda foot1 foot2 source1 source2 out en vssa}
set upper {first second vdda gate vssa zero vbn en pre vbp}
set ports {in out vbp vbn zero en pre vdda vssa}

# Spacings in um
set bus_width 0.4
set bus_pitch 1.6
set device_pitch 5.0
set row_gap 3.0

set folder build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set folder $env(LAYOUT_DIR)
}
file mkdir $folder

load ensora_comparator
units microns
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] procs.tcl]

# Device cells and the row's height
set heights {}
foreach device $devices {
    lassign $device generator width length
    set cell [string map {. p} ensora_comparator_${generator}_${width}_$length]
    generate $cell sky130_fd_pr__$generator [list w $width l $length nf 1 guard 1 viagb 100]
    lassign [bounds $cell] - cell_bottom - cell_top
    lappend heights [expr {$cell_top - $cell_bottom}]
}
foreach {width length} [list $input_side $input_side $step_width $step_length] {
    set cell [string map {. p} ensora_comparator_mim_${width}_$length]
    generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]
}
set row_height [tcl::mathfunc::max {*}$heights]

set row_bottom 0.0
set lower_top [expr {$row_bottom - $row_gap}]
set index 0
foreach net $lower {
    dict set lower_y $net [expr {$lower_top - $bus_width / 2.0 - $index * $bus_pitch}]
    incr index
}
set upper_bottom [expr {$row_bottom + $row_height + $row_gap}]
set index 0
foreach net $upper {
    dict set upper_y $net [expr {$upper_bottom + $bus_width / 2.0 + $index * $bus_pitch}]
    incr index
}

# MIM capacitors west of the row: top plates on the gate, bottom plates on in and en
set row_left 0.0
set capacitors [list [list $input_side $input_side in] [list $step_width $step_length en]]
set reach_lower [dict create]
set reach_upper [dict create]
set x $row_left
foreach capacitor $capacitors {
    lassign $capacitor width length bottom
    set cell [string map {. p} ensora_comparator_mim_${width}_$length]
    lassign [bounds $cell] cell_left cell_bottom cell_right cell_top
    lassign [found $cell mimcap $cell_left $cell_bottom $cell_right $cell_top] cap_left - cap_right
    set x [expr {$x - ($cell_right - $cell_left) - 3.0}]
    set y [expr {$row_bottom - $cell_bottom}]
    place $cell [expr {$x - $cell_left}] $y
    set centre [expr {$x - $cell_left + ($cap_left + $cap_right) / 2.0}]

    # Top plate: via4 onto an m5 track up to the gate bus level, then east past the capacitors to the bus,
    # so that no m3 bus runs over a bottom plate
    set bus [dict get $upper_y gate]
    set landing [expr {$row_left - 0.5}]
    rect m5 [expr {$centre - 1.0}] [expr {$y - 1.0}] [expr {$centre + 1.0}] [expr {$bus + 1.0}]
    rect m5 [expr {$centre - 1.0}] [expr {$bus - 1.0}] [expr {$landing + 1.0}] [expr {$bus + 1.0}]
    rect via4 [expr {$centre - 0.6}] [expr {$y - 0.6}] [expr {$centre + 0.6}] [expr {$y + 0.6}]
    # Bottom plate: a tab below it, since via2 may not lie under the MIM, then m2 down to its bus
    set edge [expr {$y + $cell_bottom}]
    set slot [expr {$x + 1.0}]
    rect m3 [expr {$slot - 0.5}] [expr {$edge - 0.7}] [expr {$slot + 0.5}] [expr {$edge + 0.05}]
    rect m2 [expr {$slot - 0.4}] [expr {$edge - 0.6}] [expr {$slot + 0.4}] [expr {$edge + 0.05}]
    rect via2 [expr {$slot - 0.25}] [expr {$edge - 0.5}] [expr {$slot + 0.25}] [expr {$edge + 0.05}]
    set bus [dict get $lower_y $bottom]
    rect m2 [expr {$slot - 0.4}] [expr {$bus - 0.4}] [expr {$slot + 0.4}] [expr {$edge - 0.5}]
    rect via2 [expr {$slot - 0.25}] [expr {$bus - 0.25}] [expr {$slot + 0.25}] [expr {$bus + 0.25}]
    dict lappend reach_lower $bottom $slot
}
set west [expr {$x - 1.0}]
set bus [dict get $upper_y gate]
rect m4 [expr {$landing - 0.8}] [expr {$bus - 0.8}] [expr {$landing + 0.8}] [expr {$bus + 0.8}]
rect via4 [expr {$landing - 0.6}] [expr {$bus - 0.6}] [expr {$landing + 0.6}] [expr {$bus + 0.6}]
rect via3 [expr {$landing - 0.3}] [expr {$bus - 0.3}] [expr {$landing + 0.3}] [expr {$bus + 0.3}]
dict lappend reach_upper gate $landing

# Device row
set index 0
foreach device $devices {
    lassign $device generator width length gate left right
    set cell [string map {. p} ensora_comparator_${generator}_${width}_$length]
    lassign [bounds $cell] cell_left cell_bottom cell_right cell_top
    set x [expr {$row_left + 2.5 + $index * $device_pitch}]
    set y [expr {$row_bottom - $cell_bottom}]
    place $cell $x $y

    set pins [device_pins $cell $x $y $width]

    # Lanes down to the buses, the guard ring's to its supply
    set supply [expr {[string match pfet* $generator] ? "vdda" : "vssa"}]
    foreach net [list $left $right $supply] end [dict get $pins ends] {
        lassign $end lane top
        set bus [dict get $lower_y $net]
        rect m2 [expr {$lane - 0.13}] $bus [expr {$lane + 0.13}] $top
        land $lane $bus m3
        dict lappend reach_lower $net $lane
    }

    # Gate up to its bus
    set pad [dict get $pins pad]
    set bus [dict get $upper_y $gate]
    rect m2 [expr {$pad - 0.16}] [expr {[dict get $pins base] + 0.03}] [expr {$pad + 0.16}] $bus
    land $pad $bus m3
    dict lappend reach_upper $gate $pad
    incr index
}

# Straps on m4 just east of a net's last connection join its upper and lower buses
set straps {}
foreach net $upper {
    if {$net ni $lower || ![dict exists $reach_upper $net] || ![dict exists $reach_lower $net]} {
        continue
    }
    set strap [expr {max([tcl::mathfunc::max {*}[dict get $reach_upper $net]], [tcl::mathfunc::max {*}[dict get $reach_lower $net]]) + 0.7}]
    while {[lsearch -exact -real [lmap other $straps {expr {abs($other - $strap) < 1.4}}] 1] >= 0} {
        set strap [expr {$strap + 1.5}]
    }
    lappend straps $strap
    set bottom [dict get $lower_y $net]
    set top [dict get $upper_y $net]
    rect m4 [expr {$strap - 0.5}] [expr {$bottom - 0.4}] [expr {$strap + 0.5}] [expr {$top + 0.4}]
    foreach y [list $bottom $top] {
        rect via3 [expr {$strap - 0.2}] [expr {$y - 0.2}] [expr {$strap + 0.2}] [expr {$y + 0.2}]
    }
    dict lappend reach_lower $net $strap
    dict lappend reach_upper $net $strap
}

# Buses on m3, each as long as its connections need; the lower port buses run west past the capacitors
foreach {reached places side} [list $reach_lower $lower_y lower $reach_upper $upper_y upper] {
    dict for {net xs} $reached {
        set y [dict get $places $net]
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        if {$side eq "lower" && $net in $ports} {
            set start [expr {min($start, $west)}]
        }
        dict set starts $side $net $start
        rect m3 $start [expr {$y - $bus_width / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] [expr {$y + $bus_width / 2.0}]
    }
}

# Port labels at the west end of their buses
foreach net $ports {
    set side [expr {[dict exists $starts lower $net] ? "lower" : "upper"}]
    set y [dict get [set ${side}_y] $net]
    set start [dict get $starts $side $net]
    box values [expr {$start + 0.2}] [expr {$y - 0.1}] [expr {$start + 1.0}] [expr {$y + 0.1}]
    label $net c m3
}

select top cell
puts "ensora_comparator bounds: [box values]"
gds write $folder/ensora_comparator.gds
quit -noprompt
