# Ensora boost network, drawn by Magic with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ensora_boost.tcl

# Sizes in um
set unit_width 23
set unit_length 23
set c1_units 12
set c2_units 10
set active_rows 4
set charge_width 30
set charge_fingers 2
set charge_length 0.25
set clear_width 10
set ground_width 30
set share_ground_width 30
set share_ground_fingers 3
set share_n_width 8
set share_p_width 24
set stack_n_width 20
set stack_p_width 40
set sense_n_width 20
set sense_p_width 40
set settle_n_width 16
set settle_p_width 32
set switch_length 0.15
set lvt_p_length 0.35

# Spacings in um
set column_gap 1.5
set row_gap 2.5
set bus_width 2.0
set bus_pitch 3.0
set switch_pitch 5.0

set folder build/layout
if {[info exists env(LAYOUT_DIR)]} {
    set folder $env(LAYOUT_DIR)
}
file mkdir $folder

load ensora_boost
units microns
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] procs.tcl]

# MIM unit
set unit ensora_boost_mim
generate $unit sky130_fd_pr__cap_mim_m3_1 [list w $unit_width l $unit_length]
lassign [bounds $unit] unit_left unit_bottom unit_right unit_top
lassign [found $unit mimcap $unit_left $unit_bottom $unit_right $unit_top] cap_left cap_bottom cap_right cap_top
set cap_centre [expr {($cap_left + $cap_right) / 2.0}]
set column_pitch [expr {$unit_right - $unit_left + $column_gap}]
set row_pitch [expr {$unit_top - $unit_bottom + $row_gap}]

# Common-centroid pattern: every unit has its partner at the point mirrored through the array centre
set units [dict create c1a [expr {$c1_units / 2}] c2a [expr {$c2_units / 2}] c1b [expr {$c1_units / 2}] c2b [expr {$c2_units / 2}]]
if {$c1_units % 2 || $c2_units % 2 || (2 * ($c1_units + $c2_units)) % $active_rows} {
    error "each capacitor needs an even count of units, filling $active_rows rows"
}
set active_columns [expr {2 * ($c1_units + $c2_units) / $active_rows}]
set half {}
while {[llength $half] < $active_rows * $active_columns / 2} {
    foreach name {c1a c1b c2a c2b} {
        if {[dict get $units $name] > 0} {
            lappend half $name
            dict incr units $name -1
        }
    }
}
set rows [expr {$active_rows + 2}]
set columns [expr {$active_columns + 2}]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        dict set pattern $row $column dummy
    }
}
for {set index 0} {$index < [llength $half]} {incr index} {
    set row [expr {1 + $index / $active_columns}]
    set column [expr {1 + $index % $active_columns}]
    dict set pattern $row $column [lindex $half $index]
    dict set pattern [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] [lindex $half $index]
}

set top_net [dict create c1a ta c2a ma c1b tb c2b mb dummy vssa]
set bottom_net [dict create c1a ba c2a vssa c1b bb c2b vssa dummy vssa]
set top_slot [dict create ta -8.8 ma -4.4 tb 0 mb 4.4 vssa 8.8]
set bottom_slot [dict create ba -6 bb -2 vssa 2]

# Buses below the array, from the top: layers and nets
set band_top [expr {$unit_bottom - 0.7 - 2.5}]
set buses {vssa {m3 m4} ba m3 bb m3 ta m4 ma m4 tb m4 mb m4 vdda m4 sns m4}
set index 0
foreach {net layers} $buses {
    dict set bus_y $net [expr {$band_top - $bus_width / 2.0 - $index * $bus_pitch}]
    dict set bus_layers $net $layers
    incr index
}

# Array
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        set y [expr {$row * $row_pitch}]
        set name [dict get $pattern $row $column]
        place $unit $x $y

        set top [dict get $top_net $name]
        set slot [expr {$x + $cap_centre + [dict get $top_slot $top]}]
        rect via4 [expr {$slot - 0.6}] [expr {$y - 0.6}] [expr {$slot + 0.6}] [expr {$y + 0.6}]
        dict set top_reach $column $top $y

        # The bottom plate is reached from a tab below it, since via2 may not lie under the MIM
        set bottom [dict get $bottom_net $name]
        set slot [expr {$x + [dict get $bottom_slot $bottom]}]
        set edge [expr {$y + $unit_bottom}]
        rect m3 [expr {$slot - 0.5}] [expr {$edge - 0.7}] [expr {$slot + 0.5}] [expr {$edge + 0.05}]
        rect m2 [expr {$slot - 0.4}] [expr {$edge - 0.6}] [expr {$slot + 0.4}] [expr {$edge + 0.05}]
        rect via2 [expr {$slot - 0.25}] [expr {$edge - 0.5}] [expr {$slot + 0.25}] [expr {$edge + 0.05}]
        dict set bottom_reach $column $bottom $edge
    }
}

# Tracks down each column to the buses
dict for {column reached} $top_reach {
    dict for {net y} $reached {
        set slot [expr {$column * $column_pitch + $cap_centre + [dict get $top_slot $net]}]
        set bus [dict get $bus_y $net]
        rect m5 [expr {$slot - 1.0}] [expr {$bus - 0.8}] [expr {$slot + 1.0}] [expr {$y + 0.8}]
        rect via4 [expr {$slot - 0.6}] [expr {$bus - 0.6}] [expr {$slot + 0.6}] [expr {$bus + 0.6}]
    }
}
dict for {column reached} $bottom_reach {
    dict for {net y} $reached {
        set slot [expr {$column * $column_pitch + [dict get $bottom_slot $net]}]
        set bus [dict get $bus_y $net]
        rect m2 [expr {$slot - 0.4}] [expr {$bus - 0.4}] [expr {$slot + 0.4}] [expr {$y - 0.5}]
        rect via2 [expr {$slot - 0.25}] [expr {$bus - 0.25}] [expr {$slot + 0.25}] [expr {$bus + 0.25}]
    }
}

# Switches east of the array, one finger each, in a row above the buses. A wide switch is drawn as
# several devices side by side, so that no finger is longer than the tallest one.
set switches {}
foreach side {a b} {
    for {set finger 0} {$finger < $charge_fingers} {incr finger} {
        lappend switches [list pfet_01v8 $charge_width $charge_length chg_${side}_b vdda t$side]
    }
    lappend switches \
        [list nfet_01v8 $clear_width $switch_length clr_$side m$side vssa] \
        [list nfet_01v8 $ground_width $switch_length gnd_$side b$side vssa]
    for {set finger 0} {$finger < $share_ground_fingers} {incr finger} {
        lappend switches [list nfet_01v8 $share_ground_width $switch_length shr_$side b$side vssa]
    }
    lappend switches \
        [list nfet_01v8_lvt $share_n_width $switch_length shr_$side t$side m$side] \
        [list pfet_01v8_lvt $share_p_width $lvt_p_length shr_${side}_b t$side m$side] \
        [list nfet_01v8_lvt $settle_n_width $switch_length settle_$side t$side m$side] \
        [list pfet_01v8_lvt $settle_p_width $lvt_p_length settle_${side}_b t$side m$side] \
        [list nfet_01v8_lvt $stack_n_width $switch_length stk_$side b$side m$side] \
        [list pfet_01v8_lvt $stack_p_width $lvt_p_length stk_${side}_b b$side m$side] \
        [list nfet_01v8_lvt $sense_n_width $switch_length con_$side t$side sns] \
        [list pfet_01v8_lvt $sense_p_width $lvt_p_length con_${side}_b t$side sns]
}
set array_right [expr {($columns - 1) * $column_pitch + $unit_right}]
set switch_left [expr {$array_right + 6.0}]
set switch_bottom [expr {$band_top + 3.0}]
set heights {}
foreach switch $switches {
    lassign $switch device width length
    set cell [string map {. p} ensora_boost_${device}_${width}_$length]
    generate $cell sky130_fd_pr__$device [list w $width l $length nf 1 guard 1 viagb 100]
    lappend heights [lindex [bounds $cell] 3]
}
set switch_top [expr {$switch_bottom + 2 * [tcl::mathfunc::max {*}$heights] + 1.5}]

set index 0
foreach switch $switches {
    lassign $switch device width length gate left right
    set cell [string map {. p} ensora_boost_${device}_${width}_$length]
    lassign [bounds $cell] cell_left cell_bottom cell_right cell_top
    set x [expr {$switch_left + 2.5 + $index * $switch_pitch}]
    set y [expr {$switch_bottom - $cell_bottom}]
    place $cell $x $y

    set pins [device_pins $cell $x $y $width]

    # Lanes down to the buses, the guard ring's to its supply
    set supply [expr {[string match pfet* $device] ? "vdda" : "vssa"}]
    foreach net [list $left $right $supply] end [dict get $pins ends] {
        lassign $end lane top
        set bus [dict get $bus_y $net]
        rect m2 [expr {$lane - 0.13}] $bus [expr {$lane + 0.13}] $top
        land $lane $bus [dict get $bus_layers $net]
    }

    # Gate up to its pin, joined to the finger before it on the same gate
    set pad [dict get $pins pad]
    rect m2 [expr {$pad - 0.16}] [expr {[dict get $pins base] + 0.03}] [expr {$pad + 0.16}] $switch_top
    if {$index > 0 && $gate eq $previous_gate} {
        rect m2 [expr {$previous_pad - 0.16}] [expr {$switch_top - 0.5}] [expr {$pad + 0.16}] $switch_top
    }
    box values [expr {$pad - 0.16}] [expr {$switch_top - 0.5}] [expr {$pad + 0.16}] $switch_top
    label $gate c m2
    set previous_gate $gate
    set previous_pad $pad
    incr index
}
set switch_right [expr {$switch_left + $index * $switch_pitch}]

# Buses, with vssa on m3 and m4 stitched together
set array_left $unit_left
foreach {net layers} $buses {
    set y [dict get $bus_y $net]
    set start [expr {$net in {vdda sns} ? $switch_left : $array_left}]
    foreach layer $layers {
        rect $layer $start [expr {$y - $bus_width / 2.0}] $switch_right [expr {$y + $bus_width / 2.0}]
    }
    if {[llength $layers] > 1} {
        rect via3 [expr {$start + 0.5}] [expr {$y - 0.5}] [expr {$switch_right - 0.5}] [expr {$y + 0.5}]
    }
    if {$net in {vssa vdda sns ta tb}} {
        box values [expr {$switch_right - 1.0}] [expr {$y - 0.5}] [expr {$switch_right - 0.2}] [expr {$y + 0.5}]
        label $net c m4
    }
}

select top cell
puts "ensora_boost bounds: [box values]"
gds write $folder/ensora_boost.gds
quit -noprompt
