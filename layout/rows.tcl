# rows.tcl: the comparator's and the bias's row builder, sourced after primitives.tcl. Rows of generated
# units, each centred on x = 0, with metal 2 channels between them and metal 3 spines beside them, in a
# p-tap ring and an n-tap ring. The block's script gives the tables, read as globals:
#   kinds         kind: device w l nf
#   devices       device: kind source drain gate
#   rows          row: devices, bottom to top; the first nmos_rows lie in the p-tap ring
#   channels      one below each ring's first row and one above every row, bottom to top. Every row has
#                 its gates strapped below it and its source and drain stripes reaching up, so a channel
#                 holds the stripes' tracks of the row below and the gate tracks of the row above, one
#                 metal 2 track a slot; nets in one slot share it, side by side.
#   spines        net: pitches out from the rows (from the axis for inner_spines)
#   tap_channels  channels that hold a substrate tap stripe
#   labels        nets labelled on their spines; ports as for pin
#   edge_pins     {channel net}: the side (left, right, both) where its track reaches the cell's edge
# and runs the stages in order, drawing its own parts between them: row_units before it loads its cell,
# draw_rows y (the channels and rows from y up, and the devices), route_rows (tracks, spines, rings, rails).

# PITCHES
set unit_gap 1.0
set track_pitch 0.7
set track_w 0.3
set channel_margin 0.6
set spine_pitch 1.0
set spine_width 0.6
set ring_band 0.6
set ring_margin 1.5
set well_gap 2.0
set pin_reach 2.0
set nmos_bottom 0.0

# GENERATOR GEOMETRY
# A unit's stripes sit at its first stripe plus multiples of l + 0.29; the gate contacts' metal 1
# lies below the diffusion, 0.23 um high, 0.165 um in from the stripes.
set stripe_pitch 0.29
set stripe_half 0.115
set gate_metal_h 0.23
set gate_metal_inset 0.165

# UNITS
# One generated unit in a cell of its own, gate contacts below only; geometry(kind) holds its size and
# its metal 1 box (first stripe's left edge, gate metal's bottom, last stripe's right edge, diffusion top).
proc row_units {} {
    global kinds geometry
    foreach kind [array names kinds] {
        lassign $kinds($kind) device w l nf
        set size [generate $kind $device w $w l $l nf $nf guard 0 topc 0]
        flatten ${kind}_flat
        load ${kind}_flat
        box values -20000 -20000 20000 20000
        select area metal1
        set metal [select bbox]
        select clear
        load $kind
        cellname delete ${kind}_flat
        set geometry($kind) [concat $size [lmap v $metal {microns $v}]]
    }
}

# PLACEMENT
proc row_width {row} {
    global geometry devices unit_gap
    set width [expr {-$unit_gap}]
    foreach device $row {
        set width [expr {$width + [lindex $geometry([lindex $devices($device) 0]) 0] + $unit_gap}]
    }
    return $width
}
proc row_height {row} {
    global geometry devices
    return [tcl::mathfunc::max {*}[lmap device $row {lindex $geometry([lindex $devices($device) 0]) 1}]]
}
# track y of each of a channel's slots; returns the channel's top
proc lay_channel {channel y} {
    global slot_y channel_margin track_pitch tap_channels taps channels
    set y [expr {$y + $channel_margin}]
    if {$channel in $tap_channels} {
        lappend taps [expr {$y + 0.3}]
        set y [expr {$y + 0.6 + $channel_margin}]
    }
    foreach slot [dict get $channels $channel] {
        dict lappend slot_y $channel [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y + $channel_margin}]
}
proc track_of {channel net} {
    global channels slot_y
    set k 0
    foreach slot [dict get $channels $channel] {
        if {$net in $slot} { return [lindex [dict get $slot_y $channel] $k] }
        incr k
    }
    fail "channel $channel has no track for $net"
}
# metal 1 from y_from to the net's track in the channel, and its via; the track then reaches x
proc stub {channel net x y_from} {
    global reach
    set y [track_of $channel $net]
    rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] $y
    via via1 $x $y 0.26 0.26
    dict lappend reach [list $channel $net] $x
}

# Rows sit between channels, gate metal at the row's bottom. Stripes climb on metal 1 to their net's
# track in the channel above; the gate contacts are strapped and a stub drops to the gate's track in
# the channel below.
proc draw_rows {y} {
    global rows channels nmos_rows spines devices kinds geometry below above slot_y row_y taps reach
    global half_width ring_left ring_right edge_left edge_right nmos_bottom nmos_top pmos_bottom pmos_top
    global spine_pitch ring_margin ring_band pin_reach well_gap unit_gap
    global stripe_pitch stripe_half gate_metal_h gate_metal_inset
    set names [dict keys $rows]
    set channel_names [dict keys $channels]
    set below [dict create]
    set above [dict create]
    set n [llength $nmos_rows]
    for {set k 0} {$k < [llength $names]} {incr k} {
        dict set below [lindex $names $k] [lindex $channel_names [expr {$k < $n ? $k : $k + 1}]]
        dict set above [lindex $names $k] [lindex $channel_names [expr {$k < $n ? $k + 1 : $k + 2}]]
    }
    set half_width 0
    dict for {name row} $rows { set half_width [expr {max($half_width, [row_width $row] / 2.0)}] }
    set spine_reach [expr {[tcl::mathfunc::max {*}[lmap k [concat {*}[dict values $spines]] {expr {abs($k)}}]] * $spine_pitch}]
    set inner [expr {$half_width + $spine_reach + $ring_margin}]
    set ring_left [expr {-$inner - $ring_band}]
    set ring_right [expr {$inner + $ring_band}]
    set edge_left [expr {$ring_left - $pin_reach}]
    set edge_right [expr {$ring_right + $pin_reach}]

    set slot_y [dict create]
    set row_y [dict create]
    set taps {}
    set y [lay_channel [lindex $channel_names 0] $y]
    foreach name $names {
        if {$name eq [lindex $names $n]} {
            set nmos_top [expr {$y + 0.4}]
            set pmos_bottom [expr {$nmos_top + 2 * $ring_band + $well_gap}]
            set y [lay_channel [dict get $below $name] [expr {$pmos_bottom + 0.4}]]
        }
        dict set row_y $name $y
        set y [expr {$y + [row_height [dict get $rows $name]]}]
        set y [lay_channel [dict get $above $name] $y]
    }
    set pmos_top [expr {$y + 0.4}]

    set reach [dict create]
    dict for {name row} $rows {
        set x [expr {-[row_width $row] / 2.0}]
        set y [dict get $row_y $name]
        foreach device $row {
            lassign $devices($device) kind source drain gate
            lassign $kinds($kind) model w l nf
            lassign $geometry($kind) width height m_left m_bottom m_right m_top
            place $kind $x $y
            set pitch [expr {$l + $stripe_pitch}]
            set first [expr {$x + $m_left + $stripe_half}]
            for {set k 0} {$k <= $nf} {incr k} {
                stub [dict get $above $name] [expr {$k % 2 ? $drain : $source}] [expr {$first + $k * $pitch}] [expr {$y + $m_top - $w / 2.0}]
            }
            set gate_bottom [expr {$y + $m_bottom}]
            if {$nf > 1} {
                rect metal1 [expr {$first + $gate_metal_inset}] $gate_bottom [expr {$first + $nf * $pitch - $gate_metal_inset}] [expr {$gate_bottom + $gate_metal_h}]
            }
            stub [dict get $below $name] $gate [expr {$first + $nf * $pitch / 2.0}] [expr {$gate_bottom + $gate_metal_h}]
            set x [expr {$x + $width + $unit_gap}]
        }
    }
}

# ROUTES
# A track spans its stubs and its spine; the rails' tracks reach the ring, an edge pin's the edge. The
# rings go round the rows, the n-well round the upper ring, and the rails leave their rings for the
# left edge on metal 1.
proc route_rows {} {
    global reach spines inner_spines half_width spine_pitch spine_width edge_pins ports labels taps
    global ring_left ring_right ring_band edge_left edge_right track_w nmos_bottom nmos_top pmos_bottom pmos_top
    set spans [dict create]
    set ring_inner_left [expr {$ring_left + $ring_band}]
    set ring_inner_right [expr {$ring_right - $ring_band}]
    dict for {key xs} $reach {
        lassign $key channel net
        set y [track_of $channel $net]
        if {$net in {VDD VSS}} {
            set x1 [expr {$ring_left + $ring_band / 2.0}]
            set x2 [expr {$ring_right - $ring_band / 2.0}]
            via via1 $x1 $y 0.4 0.26
            via via1 $x2 $y 0.4 0.26
        } else {
            if {[dict exists $spines $net]} {
                foreach k [dict get $spines $net] {
                    set sx [expr {$k * $spine_pitch}]
                    if {$net ni $inner_spines} { set sx [expr {$sx + ($sx < 0 ? -$half_width : $half_width)}] }
                    lappend xs $sx
                    via via2 $sx $y 0.4 0.4
                    dict lappend spans [list $net $sx] $y
                }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
        if {[dict exists $edge_pins $key]} {
            set side [dict get $edge_pins $key]
            if {$side in {left both}} { set x1 $edge_left }
            if {$side in {right both}} { set x2 $edge_right }
            if {$side eq "right"} { pin $net metal2 [expr {$edge_right - 0.3}] $y } else { pin $net metal2 [expr {$edge_left + 0.3}] $y }
        }
        rect metal2 $x1 [expr {$y - $track_w / 2.0}] $x2 [expr {$y + $track_w / 2.0}]
    }
    set labelled {}
    dict for {key ys} $spans {
        lassign $key net x
        if {[llength $ys] < 2 && $net ni $ports} { fail "spine $net joins one track" }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        rect metal3 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
        if {$net in $labels && $net ni $labelled} {
            pin $net metal3 $x [expr {($y1 + $y2) / 2.0}]
            lappend labelled $net
        }
    }

    ring psd $ring_inner_left $nmos_bottom $ring_inner_right $nmos_top $ring_band
    ring nsd $ring_inner_left $pmos_bottom $ring_inner_right $pmos_top $ring_band
    foreach y $taps {
        tap_stripe psd $ring_inner_left [expr {$y - $ring_band / 2.0}] $ring_inner_right [expr {$y + $ring_band / 2.0}] [expr {$ring_band / 2.0}]
    }
    rect nwell [expr {$ring_left - 1.0}] [expr {$pmos_bottom - $ring_band - 1.0}] [expr {$ring_right + 1.0}] [expr {$pmos_top + $ring_band + 1.0}]
    foreach {net y} [list VDD [expr {($pmos_bottom + $pmos_top) / 2.0}] VSS [expr {($nmos_bottom + $nmos_top) / 2.0}]] {
        rect metal1 $edge_left [expr {$y - $ring_band / 2.0}] $ring_left [expr {$y + $ring_band / 2.0}]
        pin $net metal1 [expr {$edge_left + 0.3}] $y
    }
}
