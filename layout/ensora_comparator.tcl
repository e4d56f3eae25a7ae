# Ensora comparator, drawn by Magic with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ensora_comparator.tcl

# Capacitors in um
set input_side 27
set step_width 3.72
set step_length 3.72

# Devices: name as in the schematic, generator, width, length, gate, left, right, row, column. Rows A and
# B hold the PMOS and rows C and D the NMOS. Columns 1 and 2 are the two stages, each from its starving
# source in A down to its foot in D, in the same orientation and between devices of their own kind and
# size, so that the second stage trips where the first rests when zeroed. Those are dummies, but for the
# zero switch, an lvt NMOS of the input's size, which stands in the dummy's place west of the first stage
# so that first reaches it, the source tie beside it and the preset below it on a short track. The stage
# outputs run in the gap between B and C.
set devices {
    {dummy_a0 pfet_01v8 2.7 1 vdda vdda vdda A 0}
    {mp1 pfet_01v8 2.7 1 vbp source1 vdda A 1}
    {mp3 pfet_01v8 2.7 1 vbp source2 vdda A 2}
    {dummy_a3 pfet_01v8 2.7 1 vdda vdda vdda A 3}
    {dummy_b0 pfet_01v8_lvt 0.42 0.35 vdda vdda vdda B 0}
    {mp2 pfet_01v8_lvt 0.42 0.35 gate source1 first B 1}
    {mp4 pfet_01v8_lvt 0.42 0.35 first source2 second B 2}
    {dummy_b3 pfet_01v8_lvt 0.42 0.35 vdda vdda vdda B 3}
    {mp5 pfet_01v8 0.42 0.15 en second vdda B 4}
    {mp6 pfet_01v8 0.84 0.25 second vdda out B 5}
    {mn8 nfet_01v8 0.42 0.15 pre source1 first C -1}
    {mz nfet_01v8_lvt 0.42 0.15 zero first gate C 0}
    {mn2 nfet_01v8_lvt 0.42 0.15 gate foot1 first C 1}
    {mn4 nfet_01v8_lvt 0.42 0.15 first foot2 second C 2}
    {dummy_c3 nfet_01v8_lvt 0.42 0.15 vssa vssa vssa C 3}
    {mn6 nfet_01v8 0.42 0.15 second vssa out C 5}
    {mn7 nfet_01v8 0.5 0.15 pre vssa first D 0}
    {mn1 nfet_01v8 0.42 0.15 run foot1 vssa D 1}
    {mn3 nfet_01v8 0.42 0.15 en foot2 vssa D 2}
}

# Rows: their guard rings' supply, and whether they are mirrored top to bottom. B and D are, so that A
# and B share one rail over their rings' metal bars, and C and D another.
set rows {
    A {supply vdda mirror 1}
    B {supply vdda mirror -1}
    C {supply vssa mirror 1}
    D {supply vssa mirror -1}
}

# Gates that leave on metal 2 for their buses below row D. Each device has its gate contact only on the
# side away from its bar, which keeps the gate's poly and metal small. The zero switch and the source tie
# have theirs towards the stage gap, where first runs, so their lanes start west of the device.
set lanes {
    {mn8 pre west}
    {mz zero west}
    {mn7 pre below}
    {mn1 run below}
    {mn3 en below}
    {mp5 en below}
}
set buses {pre zero run en}

# Spacings in um. West of column 0 only NMOS stand, which need a smaller pitch.
set column_pitch 3.4
set west_pitch 2.6
set rail_gap 0.4
set stage_gap 0.8
set bus_pitch 0.8
set bus_width 0.4
set wire 0.2
set lane 0.26
set jog 0.36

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

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {net layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# A generated device's first metal in its own coordinates: the centres of its two strips and their
# extent, the gate pad, the guard ring's bar and the cell's bounds
proc outline {cell} {
    lassign [bounds $cell] west bottom east top
    lassign [found $cell m1 $west -0.005 -0.005 0.005] strip_left
    lassign [found $cell m1 0.005 -0.005 $east 0.005] - - strip_right
    set left [expr {$strip_left + 0.115}]
    set right [expr {$strip_right - 0.115}]
    lassign [found $cell m1 $west $bottom $east [expr {$bottom + 0.45}]] - bar_low - bar_high
    lassign [found $cell m1 [expr {$left - 0.005}] [expr {$bar_high + 0.01}] [expr {$left + 0.005}] $top] - strip_low - strip_high
    lassign [found $cell m1 -0.5 [expr {$strip_high + 0.05}] 0.5 $top] - pad_low - pad_high
    return [dict create left $left right $right strip_low $strip_low strip_high $strip_high \
        pad_low $pad_low pad_high $pad_high \
        bar [expr {($bar_low + $bar_high) / 2.0}] west $west east $east bottom $bottom top $top]
}

# Where a placed device's metal lies
proc at {name key} {
    global placed
    return [dict get $placed $name $key]
}

proc shape {name key} {
    global placed
    return [dict get $placed $name shape $key]
}

# A height in the cell's own coordinates, placed
proc level {name key} {
    return [expr {[at $name y] + [at $name mirror] * [shape $name $key]}]
}

proc strip {name side} {
    return [expr {[at $name x] + [shape $name $side]}]
}

proc middle {name} {
    return [expr {([level $name strip_low] + [level $name strip_high]) / 2.0}]
}

proc pad {name} {
    return [expr {([level $name pad_low] + [level $name pad_high]) / 2.0}]
}

proc bar {name} {
    return [level $name bar]
}

# A via at the end of a strip that faces direction (1 up), returning its centre. Its metal is wider on
# the outer side only, so that vias on both strips of one device keep their spacing.
proc strip_via {name side direction} {
    set x [strip $name $side]
    set ends [list [level $name strip_low] [level $name strip_high]]
    set end [expr {$direction > 0 ? [tcl::mathfunc::max {*}$ends] : [tcl::mathfunc::min {*}$ends]}]
    set y [expr {$end - $direction * 0.16}]
    set west [expr {$x - ($side eq "left" ? 0.16 : 0.13)}]
    set east [expr {$x + ($side eq "right" ? 0.16 : 0.13)}]
    foreach layer {m1 m2} {
        rect $layer $west [expr {$y - 0.16}] $east [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    return $y
}

# A strip jogged sideways on first metal to a vertical wire at x and run to y
proc strip_to {name side x y} {
    global wire
    hwire m1 [middle $name] [strip $name $side] $x $wire
    vwire m1 $x [middle $name] $y $wire
}

# A gate's via to second metal, returning its centre: below the pad, on metal that runs on away from the
# device since the pad alone is under the least area, or west of it
proc gate_via {name side} {
    set x [at $name x]
    if {$side eq "below"} {
        set away [at $name mirror]
        set edge [level $name pad_low]
        set far [expr {$edge + $away * 0.45}]
        rect m1 [expr {$x - 0.16}] [expr {min($edge, $far)}] [expr {$x + 0.16}] [expr {max($edge, $far)}]
        set y [expr {$edge + $away * 0.19}]
        via1 $x $y
        return [list $x $y]
    }
    set y [pad $name]
    set west [expr {$x - 0.75}]
    rect m1 $west [level $name pad_low] $x [level $name pad_high]
    via1 $west $y
    return [list $west $y]
}

# Device cells, each with its gate contact on the far side from its bar
foreach device $devices {
    lassign $device name generator width length
    set cell [string map {. p} ensora_comparator_${generator}_${width}_$length]
    generate $cell sky130_fd_pr__$generator [list w $width l $length nf 1 guard 1 viagb 100 botc 0]
    dict set outlines $cell [outline $cell]
}
foreach {width length} [list $input_side $input_side $step_width $step_length] {
    set cell [string map {. p} ensora_comparator_mim_${width}_$length]
    generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]
}

# Row edges on their rails: C's lower edge at 0, B's upper edge above the stage gap
set row_c_height 0.0
foreach device $devices {
    lassign $device name generator width length gate left right row
    set shape [dict get $outlines [string map {. p} ensora_comparator_${generator}_${width}_$length]]
    if {$row eq "C"} {
        set row_c_height [expr {max($row_c_height, [dict get $shape top] - [dict get $shape bottom])}]
    }
}
set input_shape [dict get $outlines ensora_comparator_pfet_01v8_lvt_0p42_0p35]
set gap_bottom $row_c_height
set gap_top [expr {$gap_bottom + $stage_gap}]
set edges [dict create C 0.0 D [expr {-$rail_gap}] \
    B [expr {$gap_top + [dict get $input_shape top] - [dict get $input_shape bottom]}]]
dict set edges A [expr {[dict get $edges B] + $rail_gap}]

# Placement, each cell's bar side on its row's edge
set placed [dict create]
foreach device $devices {
    lassign $device name generator width length gate left right row column
    set cell [string map {. p} ensora_comparator_${generator}_${width}_$length]
    set shape [dict get $outlines $cell]
    set mirror [dict get $rows $row mirror]
    set x [expr {$column * ($column < 0 ? $west_pitch : $column_pitch)}]
    set y [expr {[dict get $edges $row] - $mirror * [dict get $shape bottom]}]
    place $cell $x $y [expr {$mirror < 0 ? "v" : ""}]
    set ends [list [expr {$y + $mirror * [dict get $shape bottom]}] [expr {$y + $mirror * [dict get $shape top]}]]
    dict set placed $name [dict create x $x y $y mirror $mirror shape $shape row $row \
        gate $gate left $left right $right supply [dict get $rows $row supply] \
        low [tcl::mathfunc::min {*}$ends] high [tcl::mathfunc::max {*}$ends] \
        west [expr {$x + [dict get $shape west]}] east [expr {$x + [dict get $shape east]}]]
}

# Supplies to the guard rings' bars; a dummy's gate reaches its left strip's wire
foreach name [dict keys $placed] {
    set supply [at $name supply]
    foreach side {left right} sign {-1 1} {
        if {[at $name $side] eq $supply} {
            strip_to $name $side [expr {[strip $name $side] + $sign * $jog}] [bar $name]
        }
    }
    if {[at $name gate] eq $supply} {
        set x [expr {[strip $name left] - $jog}]
        vwire m1 $x [middle $name] [pad $name] $wire
        hwire m1 [pad $name] $x [at $name x] $wire
    }
}

# Rails over the bars of rows A and B, and C and D, with the well under A and B in one piece
foreach {upper lower net} {A B vdda C D vssa} {
    set bottom {}
    set top {}
    set west {}
    set east {}
    set highs {}
    foreach name [dict keys $placed] {
        if {[at $name row] ni [list $upper $lower]} {
            continue
        }
        lappend bottom [expr {[bar $name] - 0.115}]
        lappend top [expr {[bar $name] + 0.115}]
        lappend west [at $name west]
        lappend east [at $name east]
        lappend highs [at $name high]
    }
    set west [tcl::mathfunc::min {*}$west]
    set east [tcl::mathfunc::max {*}$east]
    set bottom [tcl::mathfunc::min {*}$bottom]
    set top [tcl::mathfunc::max {*}$top]
    rect m1 [expr {$west + 0.3}] $bottom [expr {$east - 0.3}] $top
    pin $net m1 [expr {$west + 0.5}] [expr {($bottom + $top) / 2.0}]
    if {$net eq "vdda"} {
        rect nwell $west $gap_top $east [tcl::mathfunc::max {*}$highs]
    }
}

# Tracks in the stage gap: source1 on metal 2 under B, the gate on metal 1, first on metal 2 over C
set source_track [expr {$gap_top + 0.2}]
set gate_track [expr {($gap_top + $gap_bottom) / 2.0}]
set first_track $gap_bottom

# Each stage's output down the gap beside the gate between its pads, and on to the next stage's gate
foreach {upper lower net next} {mp2 mn2 first mp4 mp4 mn4 second mp6 mp6 mn6 out {}} {
    set x [expr {max([strip $upper right], [strip $lower right]) + $jog}]
    strip_to $upper right $x [middle $lower]
    strip_to $lower right $x [middle $lower]
    vwire m1 [at $upper x] [pad $lower] [pad $upper] $wire
    if {$next ne ""} {
        hwire m1 $gate_track $x [at $next x] $wire
    }
    dict set outputs $net $x
}
pin out m1 [dict get $outputs out] $gate_track

# second to the idle pull-up
strip_to mp5 left [expr {[strip mp5 left] - $jog}] $gate_track

# first to the zero switch, the preset and the source tie
set x [dict get $outputs first]
via1 $x $first_track
hwire m2 $first_track [strip mn8 right] $x $lane
foreach {name side} {mn8 right mz left mn7 right} {
    vwire m2 [strip $name $side] [strip_via $name $side 1] $first_track $lane
}

# source1 from the starving source to the input PMOS and the source tie
set turn [expr {[dict get $edges B] + $rail_gap / 2.0}]
foreach {upper lower} {mp1 mp2 mp3 mp4} {
    vwire m2 [strip $upper left] [strip_via $upper left -1] $turn $lane
    hwire m2 $turn [strip $upper left] [strip $lower left] $lane
    vwire m2 [strip $lower left] $turn [strip_via $lower left -1] $lane
}
vwire m2 [strip mp2 left] $turn $source_track $lane
hwire m2 $source_track [strip mn8 left] [strip mp2 left] $lane
vwire m2 [strip mn8 left] [strip_via mn8 left 1] $source_track $lane

# Feet
foreach {upper lower} {mn2 mn1 mn4 mn3} {
    vwire m2 [strip $upper left] [strip_via $upper left -1] [strip_via $lower left 1] $lane
}

# Bias gates of the starving sources
hwire m1 [pad mp1] [at mp1 x] [at mp3 x] [expr {[shape mp1 pad_high] - [shape mp1 pad_low]}]
pin vbp m1 [expr {([at mp1 x] + [at mp3 x]) / 2.0}] [pad mp1]

# The gate along its track from the input pair and the zero switch to the capacitors' via stack
set stack [expr {[at mn8 west] - 0.6}]
strip_to mz right [expr {[strip mz right] + $jog}] $gate_track
hwire m1 $gate_track $stack [at mp2 x] $wire
via1 $stack $gate_track
land $stack $gate_track m4
rect m4 [expr {$stack - 0.3}] [expr {$gate_track - 0.3}] [expr {$stack + 0.3}] [expr {$gate_track + 0.3}]

# Buses below row D, and the gates' lanes down to them
set lowest [tcl::mathfunc::min {*}[lmap name [dict keys $placed] {at $name low}]]
set index 0
foreach net $buses {
    dict set bus_y $net [expr {$lowest - 0.6 - $index * $bus_pitch}]
    incr index
}
foreach entry $lanes {
    lassign $entry name net side
    lassign [gate_via $name $side] x y
    set bus [dict get $bus_y $net]
    vwire m2 $x $y $bus $lane
    land $x $bus m3
    dict lappend reach $net $x
}

# Threshold-step capacitor below the gate's metal 4, mirrored so that its top plate faces east; its
# bottom plate reaches the en bus on metal 3. Both capacitors keep 1.5 um from other metal 3, as the MIM
# must stand 1.34 um clear of it.
set cell [string map {. p} ensora_comparator_mim_${step_width}_$step_length]
lassign [bounds $cell] cell_left cell_bottom cell_right cell_top
lassign [found $cell mimcap $cell_left $cell_bottom $cell_right $cell_top] cap_left - cap_right
set step_x [expr {$stack - 1.5 - $cell_right}]
set step_y [expr {$gate_track - 1.5 - $cell_top}]
place $cell $step_x $step_y h
set plate [expr {$step_x - ($cap_left + $cap_right) / 2.0}]
vwire m4 $plate $step_y $gate_track 0.4
set bus [dict get $bus_y en]
vwire m3 $step_x [expr {$step_y + $cell_bottom + 0.3}] $bus 1.0
dict lappend reach en $step_x

# Input capacitor to the west, mirrored in the same way and centred on the block's height
set cell [string map {. p} ensora_comparator_mim_${input_side}_$input_side]
lassign [bounds $cell] input_left input_bottom input_right input_top
set block_bottom [expr {[dict get $bus_y [lindex $buses end]] - $bus_width / 2.0}]
set block_top [tcl::mathfunc::max {*}[lmap name [dict keys $placed] {at $name high}]]
set input_x [expr {$step_x + $cell_left - 1.6 - $input_right}]
set input_y [expr {($block_bottom + $block_top) / 2.0}]
place $cell $input_x $input_y h
hwire m4 $gate_track [expr {$input_x - $input_left - 1.0}] $stack 0.6
set tab [expr {$input_x - $input_right}]
rect m3 [expr {$tab - 1.0}] [expr {$input_y - 0.5}] [expr {$tab + 0.5}] [expr {$input_y + 0.5}]
pin in m3 [expr {$tab - 0.5}] $input_y

# Buses on metal 3, labelled at their west ends
foreach net $buses {
    set xs [dict get $reach $net]
    set y [dict get $bus_y $net]
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    hwire m3 $y $start [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] $bus_width
    pin $net m3 [expr {$start + 0.2}] $y
}

select top cell
puts "ensora_comparator bounds: [box values]"
gds write $folder/ensora_comparator.gds
quit -noprompt
