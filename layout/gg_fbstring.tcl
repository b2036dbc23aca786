# PARAMETERS
# The string's units stand in one row, tops aligned: a dummy, the ten top units, the seven steps
# of two units each, the bottom unit, a dummy. Top and bottom units share the 1.41 um width.
# The switch tree lies under the steps, beside the top units' lower part.
set top_l 100;   set top_units 10
set bottom_l 31.6
set step_l 0.8;  set step_units 7
set res_gap 2.0
# the gap where TAP0 turns is wider, keeping its switch and the inverters clear of the top units
set tap0_gap 6.0
# switches 16/0.15 as one finger: at l 0.15 the generator alternates the gate contacts of two
# fingers top and bottom, and the top ones would meet the source stripes; inverters 1/0.15 PMOS, 0.5/0.15 NMOS
set switch_w 16; set switch_l 0.15; set switch_nf 1
set inv_wp 1;    set inv_wn 0.5;    set inv_l 0.15
set stripe_pitch 0.44
set stripe_half 0.115

set ring_band 0.6
set ring_margin 4.0
set pin_reach 2.0
set track_gap 0.6
set gate_pitch 1.2
set gate_track 0.5
set gds_file build/layout/gg_fbstring.gds

# NETS
# switch: source drain gate, in the schematic's names
array set switches {
    a0 {TAP0 A0 GB0} a1 {TAP1 A0 GT0} a2 {TAP2 A1 GB0} a3 {TAP3 A1 GT0}
    a4 {TAP4 A2 GB0} a5 {TAP5 A2 GT0} a6 {TAP6 A3 GB0} a7 {TAP7 A3 GT0}
    b0 {A0 B0 GB1}   b1 {A1 B0 GT1}   b2 {A2 B1 GB1}   b3 {A3 B1 GT1}
    c0 {B0 FB GB2}   c1 {B1 FB GT2}
}
# over the switch row, bottom to top; gate tracks below it, bottom to top
set row_tracks {FB B0 B1 A0 A1 A2 A3}
set gate_tracks {GT2 GB2 GT1 GB1 GT0 GB0}
set ports {VDD VSS OUT FB GT0 GT1 GT2}

# HELPERS
set block gg_fbstring
source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# Bounding box of a layer's paint inside a window of the top cell, or {} where there is none.
# Magic selects paint only in expanded cells.
proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    expand
    select clear
    select area $layer
    if {![llength [lindex [what -list] 0]]} { select clear; return {} }
    set b [select bbox]
    select clear
    return [lmap v $b { microns $v }]
}

# UNITS
# guard 0: one ring goes around the block instead. topc/botc: the gate contact on one side only, the
# other side left free for the stripes. size(cell) holds each unit's box.
generate r_top sky130_fd_pr__res_high_po_1p41 l $top_l guard 0
generate r_bottom sky130_fd_pr__res_high_po_1p41 l $bottom_l guard 0
generate r_step sky130_fd_pr__res_high_po_5p73 l $step_l guard 0
generate switch sky130_fd_pr__nfet_01v8_lvt w $switch_w l $switch_l nf $switch_nf guard 0 topc 0 botc 1
generate inv_n sky130_fd_pr__nfet_01v8 w $inv_wn l $inv_l nf 1 guard 0 topc 1 botc 0
generate inv_p sky130_fd_pr__pfet_01v8 w $inv_wp l $inv_l nf 1 guard 0 topc 1 botc 0

load gg_fbstring
box values 0 0 0 0

# FLOORPLAN
# The top units reach from the bottom of the ring's inside to the row's top. Beside them, under the
# steps, bottom to top: the VDD line, the inverters, the gate tracks, the switch row with its
# tracks, the source bars of the first switches, then the steps and the bottom unit. The ring's
# inside starts at 0, 0.
set res_list [list D1 r_top]
for {set k 0} {$k < $top_units} {incr k} { lappend res_list RT$k r_top }
for {set j 0} {$j < $step_units} {incr j} { lappend res_list RS${j}a r_step RS${j}b r_step }
lappend res_list RB r_bottom D2 r_bottom

set y_vdd 1.0
set y_inv 4.5
set inv_height [expr {max([lindex $size(inv_n) 1], [lindex $size(inv_p) 1])}]
set channel_bottom [expr {$y_inv + $inv_height / 2.0 + 1.5}]
set gate_y [dict create]
set k 0
foreach net $gate_tracks {
    dict set gate_y $net [expr {$channel_bottom + ($k + 0.5) * $gate_pitch}]
    incr k
}
# a tap stripe under the switch row: its 16 um fingers reach beyond 15 um of the stripe above it (LU.2)
set sw_bottom [expr {$channel_bottom + [llength $gate_tracks] * $gate_pitch + 2.0}]
set y_tap_low [expr {$sw_bottom - 0.5}]
set y_sw [expr {$sw_bottom + [lindex $size(switch) 1] / 2.0}]
set sw_top [expr {$y_sw + [lindex $size(switch) 1] / 2.0}]

# RESISTOR ROW
set x 3.0
set res_x [dict create]
foreach {name cell} $res_list {
    set w [lindex $size($cell) 0]
    dict set res_x $name [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + ($name eq "RT[expr {$top_units - 1}]" ? $tap0_gap : $res_gap)}]
}
set res_right [expr {$x - $res_gap}]
# taps sit in the gaps where the string turns from one step to the next
proc gap_x {left right} {
    global res_x res_list size
    set lw [lindex $size([dict get $res_list $left]) 0]
    return [expr {([dict get $res_x $left] + $lw / 2.0 + [dict get $res_x $right] - [lindex $size([dict get $res_list $right]) 0] / 2.0) / 2.0}]
}
set tap_x [list [gap_x RT[expr {$top_units - 1}] RS0a]]
for {set j 1} {$j < $step_units} {incr j} { lappend tap_x [gap_x RS[expr {$j - 1}]b RS${j}a] }
lappend tap_x [gap_x RS[expr {$step_units - 1}]b RB]

# switch x: each first-level switch under its tap, the others between the taps they join
array set switch_x {}
for {set k 0} {$k < 8} {incr k} { set switch_x(a$k) [lindex $tap_x $k] }
for {set i 0} {$i < 4} {incr i} { set switch_x(b$i) [expr {([lindex $tap_x [expr {2 * $i}]] + [lindex $tap_x [expr {2 * $i + 1}]]) / 2.0}] }
set switch_x(c0) [expr {([lindex $tap_x 1] + [lindex $tap_x 2]) / 2.0}]
set switch_x(c1) [expr {([lindex $tap_x 5] + [lindex $tap_x 6]) / 2.0}]

# INVERTERS
# Under the gate tracks at the switch tree's left: NMOS on the left, PMOS in one well on the
# right, in the order of their bits
set inv_left [expr {[lindex $tap_x 0] - 1.0}]
set inv_n_x [lmap dx {0.0 3.0 6.0} { expr {$inv_left + $dx} }]
set inv_p_x [lmap dx {13.0 16.0 19.0} { expr {$inv_left + $dx} }]
set tap_n_x [expr {$inv_left + 22.0}]

# SWITCHES
# Stripes: source on the left, drain on the right. A first-level switch's source rises on metal 1
# to a bar above the row, where its tap comes down; every other stripe drops a via1 onto its net's
# track over the row. The gate contacts below are strapped and reach their gate track by a stub.
set sw_w $switch_w
set track_pitch [expr {($sw_w - 1.0) / [llength $row_tracks]}]
set track_w [expr {$track_pitch - $track_gap}]
set row_y [dict create]
set k 0
foreach net $row_tracks {
    dict set row_y $net [expr {$y_sw - $sw_w / 2.0 + 0.5 + ($k + 0.5) * $track_pitch}]
    incr k
}
set stripe_top {}
foreach name [lsort [array names switches]] {
    set ux $switch_x($name)
    place_centred switch $ux $y_sw
    lassign $switches($name) source drain gate
    set first [expr {$ux - $switch_nf / 2.0 * $stripe_pitch}]
    for {set s 0} {$s <= $switch_nf} {incr s} {
        set sx [expr {$first + $s * $stripe_pitch}]
        set net [expr {$s % 2 ? $drain : $source}]
        lassign [paint_box metal1 [expr {$sx - 0.05}] $y_sw [expr {$sx + 0.05}] $sw_top] - - - top
        lappend stripe_top $top
        if {[dict exists $row_y $net]} {
            via via1 $sx [dict get $row_y $net] 0.26 [expr {$track_w - 0.1}]
        }
    }
    set contact [paint_box metal1 [expr {$ux - 1.0}] $sw_bottom [expr {$ux + 1.0}] [expr {$y_sw - $sw_w / 2.0 - 0.05}]]
    if {![llength $contact]} { fail "no gate contact under switch $name" }
    lassign $contact c1 d1 c2 d2
    rect metal1 $c1 $d1 $c2 $d2
    set gy [dict get $gate_y $gate]
    rect metal1 [expr {$ux - 0.2}] [expr {$gy - 0.2}] [expr {$ux + 0.2}] $d2
    via via1 $ux $gy 0.4 0.4
}
set y_bar [expr {[tcl::mathfunc::max {*}$stripe_top] + 0.6}]
foreach name {a0 a1 a2 a3 a4 a5 a6 a7} {
    set ux $switch_x($name)
    set first [expr {$ux - $switch_nf / 2.0 * $stripe_pitch}]
    for {set s 0} {$s <= $switch_nf} {incr s 2} {
        set sx [expr {$first + $s * $stripe_pitch}]
        rect metal1 [expr {$sx - $stripe_half}] [expr {$y_sw + $sw_w / 2.0 - 1.0}] [expr {$sx + $stripe_half}] [expr {$y_bar + 0.25}]
    }
    rect metal1 [expr {$first - $stripe_half}] [expr {$y_bar - 0.25}] [expr {max($sx + $stripe_half, $ux + 0.25)}] [expr {$y_bar + 0.25}]
}
set sw_left [expr {$switch_x(a0) - 2.0}]
set sw_right [expr {$switch_x(a7) + 2.0}]

# STRING
# Heads are found on the drawn units; neighbours' heads are joined on metal 1 where the string
# turns, the two units of a step at both ends.
set lowest_right [expr {$y_bar + 3.0}]
set right_height 0.0
foreach {name cell} $res_list {
    if {$cell ne "r_top"} { set right_height [expr {max($right_height, [lindex $size($cell) 1])}] }
}
set y_top [expr {max(3.0 + [lindex $size(r_top) 1], $lowest_right + $right_height)}]
array set head {}
foreach {name cell} $res_list {
    lassign $size($cell) w h
    set ux [dict get $res_x $name]
    set y0 [expr {$y_top - $h}]
    place_centred $cell $ux [expr {$y0 + $h / 2.0}]
    set reach [expr {min(2.5, $h / 2.0)}]
    set head($name,b) [paint_box metal1 [expr {$ux - $w / 2.0}] $y0 [expr {$ux + $w / 2.0}] [expr {$y0 + $reach}]]
    set head($name,t) [paint_box metal1 [expr {$ux - $w / 2.0}] [expr {$y_top - $reach}] [expr {$ux + $w / 2.0}] $y_top]
    if {![llength $head($name,b)] || ![llength $head($name,t)]} { fail "no head found on $name" }
}
proc join_heads {left right end} {
    global head
    lassign $head($left,$end) a1 b1 a2 b2
    lassign $head($right,$end) c1 d1 c2 d2
    rect metal1 $a1 [expr {max($b1, $d1)}] $c2 [expr {min($b2, $d2)}]
    return [list [expr {max($b1, $d1)}] [expr {min($b2, $d2)}]]
}
# top units: OUT enters RT0 at the top, each next unit is joined at the other end
for {set k 0} {$k < $top_units - 1} {incr k} {
    join_heads RT$k RT[expr {$k + 1}] [expr {$k % 2 ? "t" : "b"}]
}
# RT9 leaves at the top: TAP0
set tap_strap [list [join_heads RT[expr {$top_units - 1}] RS0a t]]
for {set j 0} {$j < $step_units} {incr j} {
    join_heads RS${j}a RS${j}b b
    join_heads RS${j}a RS${j}b t
    if {$j > 0} {
        lappend tap_strap [join_heads RS[expr {$j - 1}]b RS${j}a [expr {$j % 2 ? "b" : "t"}]]
    }
}
# the last step leaves at its bottom, the bottom unit starts at its bottom: TAP7 turns in the gap
set g [lindex $tap_x 7]
set last_step RS[expr {$step_units - 1}]b
lassign $head($last_step,b) a1 b1 a2 b2
lassign $head(RB,b) c1 d1 c2 d2
rect metal1 [expr {$g - 0.25}] $d1 [expr {$g + 0.25}] $b2
rect metal1 $a1 $b1 [expr {$g + 0.25}] $b2
rect metal1 [expr {$g - 0.25}] $d1 $c2 $d2
lappend tap_strap [list $d1 $d2]
# RB's top is VSS through the right dummy
join_heads RB D2 t

# TAPS
# Each tap comes down on metal 2 from its strap to its switch's source bar.
for {set k 0} {$k < 8} {incr k} {
    lassign [lindex $tap_strap $k] s1 s2
    set tx [lindex $tap_x $k]
    set sy [expr {($s1 + $s2) / 2.0}]
    via via1 $tx $sy 0.26 0.26
    via via1 $tx $y_bar 0.26 0.26
    rect metal2 [expr {$tx - 0.2}] $y_bar [expr {$tx + 0.2}] $sy
}

# INVERTERS
# Gates on top, reaching GTi by a stub; drains rise on metal 3 to GBi; the NMOS source drops to
# the ring, the PMOS source to the VDD line, and a tap holds the well at VDD.
proc inverter {cell x w net_in net_out supply} {
    global y_inv y_vdd gate_y stripe_pitch stripe_half size
    place_centred $cell $x $y_inv
    set source [expr {$x - $stripe_pitch / 2.0}]
    set drain [expr {$x + $stripe_pitch / 2.0}]
    set h [lindex $size($cell) 1]
    set contact [paint_box metal1 [expr {$x - 1.0}] [expr {$y_inv + $w / 2.0 + 0.1}] [expr {$x + 1.0}] [expr {$y_inv + $h / 2.0}]]
    if {![llength $contact]} { fail "no gate contact on $cell at $x" }
    lassign $contact c1 d1 c2 d2
    set cx [expr {($c1 + $c2) / 2.0}]
    set gy [dict get $gate_y $net_in]
    rect metal1 [expr {$cx - 0.2}] $d1 [expr {$cx + 0.2}] [expr {$gy + 0.2}]
    via via1 $cx $gy 0.4 0.4
    if {$supply eq "VSS"} {
        # the drain's via sits low, 0.14 um clear of the gate contact's metal above (met1.2)
        set yd [expr {$y_inv - 0.1}]
        rect metal1 [expr {$source - $stripe_half}] -0.3 [expr {$source + $stripe_half}] $y_inv
    } else {
        set yd [expr {$y_inv + 0.25}]
        via via1 $source [expr {$y_inv - 0.25}] 0.26 0.26
        rect metal2 [expr {$source - 0.2}] [expr {$y_vdd - 0.25}] [expr {$source + 0.2}] [expr {$y_inv - 0.25}]
    }
    via via1 $drain $yd 0.26 0.26
    set ox [expr {$drain + 0.6}]
    rect metal2 [expr {$drain - 0.19}] [expr {$yd - 0.13}] $ox [expr {$yd + 0.13}]
    via via2 $ox $yd 0.4 0.4
    set oy [dict get $gate_y $net_out]
    rect metal3 [expr {$ox - 0.26}] [expr {$yd - 0.3}] [expr {$ox + 0.26}] [expr {$oy + 0.3}]
    via via2 $ox $oy 0.4 0.4
}
for {set i 0} {$i < 3} {incr i} {
    inverter inv_n [lindex $inv_n_x $i] $inv_wn GT$i GB$i VSS
    inverter inv_p [lindex $inv_p_x $i] $inv_wp GT$i GB$i VDD
}
# well tap
set tx $tap_n_x
rect nsd [expr {$tx - 0.3}] [expr {$y_inv - 0.6}] [expr {$tx + 0.3}] [expr {$y_inv + 0.6}]
rect locali [expr {$tx - 0.085}] [expr {$y_inv - 0.5}] [expr {$tx + 0.085}] [expr {$y_inv + 0.5}]
rect nsc [expr {$tx - 0.085}] [expr {$y_inv - 0.3}] [expr {$tx + 0.085}] [expr {$y_inv + 0.3}]
rect viali [expr {$tx - 0.085}] [expr {$y_inv - 0.3}] [expr {$tx + 0.085}] [expr {$y_inv + 0.3}]
rect metal1 [expr {$tx - 0.2}] [expr {$y_inv - 0.45}] [expr {$tx + 0.2}] [expr {$y_inv + 0.45}]
via via1 $tx $y_inv 0.26 0.26
rect metal2 [expr {$tx - 0.2}] [expr {$y_vdd - 0.25}] [expr {$tx + 0.2}] $y_inv
set p_height [lindex $size(inv_p) 1]
rect nwell [expr {[lindex $inv_p_x 0] - 1.5}] [expr {$y_inv - $p_height / 2.0 - 0.4}] [expr {$tx + 1.0}] [expr {$y_inv + $p_height / 2.0 + 0.4}]

# RING AND TRACKS
set inner_right [expr {max($res_right, $sw_right) + 3.0}]
set inner_top [expr {$y_top + 3.0}]
set edge_left [expr {-$ring_band - $pin_reach}]
set edge_right [expr {$inner_right + $ring_band + $pin_reach}]
foreach net $row_tracks {
    set y [dict get $row_y $net]
    set x2 [expr {$net eq "FB" ? $edge_right : $sw_right}]
    rect metal2 $sw_left [expr {$y - $track_w / 2.0}] $x2 [expr {$y + $track_w / 2.0}]
}
pin FB metal2 [expr {$edge_right - 0.3}] [dict get $row_y FB]
# GT and VDD leave at the right edge, so that no track crosses the top units
foreach net $gate_tracks {
    set y [dict get $gate_y $net]
    set x2 [expr {[string match GT* $net] ? $edge_right : $sw_right}]
    rect metal2 [expr {[lindex $inv_n_x 0] - 1.0}] [expr {$y - $gate_track / 2.0}] $x2 [expr {$y + $gate_track / 2.0}]
    if {[string match GT* $net]} { pin $net metal2 [expr {$edge_right - 0.3}] $y }
}
rect metal2 [expr {[lindex $inv_p_x 0] - 0.5}] [expr {$y_vdd - 0.25}] $edge_right [expr {$y_vdd + 0.25}]
pin VDD metal2 [expr {$edge_right - 0.3}] $y_vdd

# OUT enters RT0 at its top head; the dummies' heads go to the ring.
lassign $head(RT0,t) a1 b1 a2 b2
set oy [expr {($b1 + $b2) / 2.0}]
via via1 [expr {($a1 + $a2) / 2.0}] $oy 0.26 0.26
rect metal2 $edge_left [expr {$oy - 0.25}] [expr {($a1 + $a2) / 2.0 + 0.19}] [expr {$oy + 0.25}]
pin OUT metal2 [expr {$edge_left + 0.3}] $oy
foreach end {b t} {
    lassign $head(D1,$end) a1 b1 a2 b2
    rect metal1 -0.1 $b1 $a2 $b2
    lassign $head(D2,$end) a1 b1 a2 b2
    rect metal1 $a1 $b1 [expr {$inner_right + 0.1}] $b2
}

# RING
# Tap stripes below the switches and between them and the string keep every NMOS near a tap.
ring psd 0 0 $inner_right $inner_top $ring_band
# the stripes start beside the top units and meet the ring on the right
set stripe_left [expr {[lindex $tap_x 0] - 1.5}]
foreach ys [list $y_tap_low [expr {$y_bar + 1.5}]] {
    tap_stripe psd $stripe_left [expr {$ys - $ring_band / 2.0}] $inner_right [expr {$ys + $ring_band / 2.0}] [list 0 [expr {$ring_band / 2.0}]]
}
# VSS's port on a metal 1 stub from the ring to the left edge
set y [expr {$inner_top / 2.0}]
rect metal1 $edge_left [expr {$y - 0.5}] [expr {-$ring_band}] [expr {$y + 0.5}]
pin VSS metal1 [expr {$edge_left + 0.3}] $y

# FILL BLOCKAGE
# The chip's metal fill stays off every unit of the string, dummies included, and the gaps between them.
foreach {name cell} $res_list {
    lassign $size($cell) w h
    set ux [dict get $res_x $name]
    fill_block [expr {$ux - $w / 2.0 - $res_gap / 2.0}] [expr {$y_top - $h}] [expr {$ux + $w / 2.0 + $res_gap / 2.0}] $y_top
}

# OUTPUT
# The GDS is written before the DRC check: that check loads a CIF style of its own, after which even
# the kit's output style writes no RPM, and the resistors would come back as generic poly.
select top cell
cif ostyle gdsii
write_gds gg_fbstring $gds_file
drc_report
finish
