# PARAMETERS
# A device is units x nf fingers of w, at one l, as in the schematic.
# pairs 480/6 each: four units of 5 x 24 um; w under 26 um keeps every diffusion within 15 um of a tap (LU.3)
set pair_w 24;  set pair_l 6;  set pair_nf 5;  set pair_units 4
# tails and the output load 100/8 each
set tail_w 25;  set tail_l 8;  set tail_nf 1;  set tail_units 4;  set load_out_units 4
# loads 1600/4 each
set load_w 20;  set load_l 4;  set load_nf 10; set load_units 8
# output device 1080/4 at the loads' finger width: 54 fingers as 2 x 27
set cs_w $load_w;  set cs_l $load_l;  set cs_nf 27;  set cs_units 2
set dummy_nf 2
# Cc in one row below the NMOS ring, clear of every matched device
set cc_units 6;  set cc_side 29
set cc_pitch 32
set cc_clear 4.0

set unit_gap 1.0
set row_gap 2.4
set strap_gap 0.8
set stub_offset 2.0
set gate_pitch 1.2
set gate_track 0.5
set spine_pitch 2.0
set spine_width 0.8
set ring_band 0.6
set ring_margin 8.0
set well_gap 3.0
set pin_reach 2.0

# GENERATOR GEOMETRY
# Measured on the kit's generators: the finger pitch is l plus one source-drain stripe,
# the gate contacts' metal 1 sits just beyond the diffusion, and the MIM's top plate
# (metal 4) lies inside the unit's box, clear of the bottom plate's own metal 4 strip.
set stripe_pitch 0.29
set stripe_half 0.115
set strap_from 0.16
set strap_to 0.435
set gate_metal_inset 0.165
set plate_left 0.395
set plate_right 1.855
set gds_file build/layout/gg_dda.gds

# NETS
# device: source drain gate
array set nets {
    S1 {SS Y INP}   S2 {SS X INN}   F1 {SF X FB}    F2 {SF Y REF}
    TS {VDD SS VBP} TF {VDD SF VBP} TO {VDD OUT VBP}
    LX {VSS X X}    LY {VSS Y X}    MO {VSS OUT Y}
    DP {VDD VDD VDD} DN {VSS VSS VSS}
}
# inner to outer
set left_spines {X SS OUT}
set right_spines {Y SF}
set ports {VDD VSS INP INN FB REF OUT VBP}
set edge_pins {INP INN FB REF VBP}

# HELPERS
set block gg_dda
source [file join [file dirname [file normalize [info script]]] primitives.tcl]
# Metal 3, metal 4 and MIM rectangles are kept for the cover report.
set kept_layers {metal3 metal4 mimcap}

# Symmetric row: half of each device's units on each side, an odd one in the middle.
proc mirror_row {counts} {
    set half {}
    set middle {}
    while {1} {
        set added 0
        dict for {name count} $counts {
            if {$count >= 2} {
                lappend half $name
                dict incr counts $name -2
                set added 1
            }
        }
        if {!$added} break
    }
    dict for {name count} $counts {
        if {$count == 1} { lappend middle $name }
    }
    if {[llength $middle] > 1} { fail "no common centroid for $counts" }
    return [concat $half $middle [lreverse $half]]
}

proc swap_row {row pairs} {
    return [lmap name $row { expr {[dict exists $pairs $name] ? [dict get $pairs $name] : $name} }]
}

# UNITS
# cell: device w l nf
array set kinds [list \
    pair_unit  [list sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l $pair_nf] \
    pair_dummy [list sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l $dummy_nf] \
    tail_unit  [list sky130_fd_pr__pfet_01v8_lvt $tail_w $tail_l $tail_nf] \
    load_unit  [list sky130_fd_pr__nfet_01v8_lvt $load_w $load_l $load_nf] \
    load_dummy [list sky130_fd_pr__nfet_01v8_lvt $load_w $load_l $dummy_nf] \
    cs_unit    [list sky130_fd_pr__nfet_01v8_lvt $cs_w $cs_l $cs_nf] \
    cs_dummy   [list sky130_fd_pr__nfet_01v8_lvt $cs_w $cs_l $dummy_nf] \
]
# guard 0: one ring goes around each array instead; size(cell) holds each unit's box
foreach cell [array names kinds] {
    lassign $kinds($cell) device w l nf
    generate $cell $device w $w l $l nf $nf guard 0
}
generate cc_unit sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side

load gg_dda
box values 0 0 0 0

# ROWS
if {$pair_units % 4 || $load_units % 8} { fail "pair units come in fours and load units in eights" }
# Common centroid: each device has as many units in each row of a pair of rows,
# placed mirror-wise about the row's middle, and the second row swaps the partners.
set quarter [join [lrepeat [expr {$pair_units / 4}] {S1 F1 F2 S2}]]
set pair_a [concat $quarter [lreverse $quarter]]
set pair_b [swap_row $pair_a {S1 S2 S2 S1 F1 F2 F2 F1}]
set eighth [join [lrepeat [expr {$load_units / 8}] {LX LY}]]
set load_a [concat $eighth [lreverse $eighth]]
set load_b [swap_row $load_a {LX LY LY LX}]
set tail_row [mirror_row [list TS $tail_units TF $tail_units TO $load_out_units]]
set cs_a [lrepeat [expr {($cs_units + 1) / 2}] MO]
set cs_b [lrepeat [expr {$cs_units / 2}] MO]

# row: name {cell dummy units gate_side tracks}; tracks run over the row, bottom to top
set rows [dict create \
    cs_a   [list cs_unit cs_dummy $cs_a   1 {OUT VSS}] \
    cs_b   [list cs_unit cs_dummy $cs_b  -1 {VSS OUT}] \
    load_1 [list load_unit load_dummy $load_a  1 {X VSS Y}] \
    load_2 [list load_unit load_dummy $load_b -1 {X VSS Y}] \
    load_3 [list load_unit load_dummy $load_b  1 {X VSS Y}] \
    load_4 [list load_unit load_dummy $load_a -1 {X VSS Y}] \
    pair_a [list pair_unit pair_dummy $pair_a  1 {SS X VDD Y SF}] \
    pair_b [list pair_unit pair_dummy $pair_b -1 {SS X VDD Y SF}] \
    tail   [list tail_unit tail_unit  $tail_row 1 {SS OUT VDD SF}] \
]
# channel: the rows below and above it, and its gate tracks bottom to top
set channels {
    cs_a cs_b {Y}
    load_1 load_2 {X}
    load_3 load_4 {X}
    pair_a pair_b {INP FB REF INN}
    tail {} {VBP}
}

proc row_width {row} {
    global size unit_gap
    lassign $row cell dummy units
    set width [expr {2 * [lindex $size($dummy) 0] + [llength $units] * [lindex $size($cell) 0] + ([llength $units] + 1) * $unit_gap}]
    return $width
}

set half_width 0
dict for {name row} $rows {
    set half_width [expr {max($half_width, [row_width $row] / 2.0)}]
}
set xc 0.0
set inner [expr {$half_width + $ring_margin}]
set ring_left [expr {$xc - $inner - $ring_band}]
set ring_right [expr {$xc + $inner + $ring_band}]
set track_left [expr {$xc - $inner + 1.0}]
set track_right [expr {$xc + $inner - 1.0}]
set edge_left [expr {$ring_left - $pin_reach}]
set edge_right [expr {$ring_right + $pin_reach}]
set spine_x {}
set k 0
foreach net $left_spines {
    dict set spine_x $net [expr {$xc - $half_width - [incr k] * $spine_pitch}]
}
set k 0
foreach net $right_spines {
    dict set spine_x $net [expr {$xc + $half_width + [incr k] * $spine_pitch}]
}

# STACK
# Bottom to top: output stage, loads, then the PMOS well with the pairs and tails.
proc channel_height {gates} {
    global strap_gap gate_pitch
    return [expr {2 * $strap_gap + [llength $gates] * $gate_pitch}]
}
proc row_height {name} {
    global rows size
    return [lindex $size([lindex [dict get $rows $name] 0]) 1]
}
proc device_w {name} {
    global rows kinds
    return [lindex $kinds([lindex [dict get $rows $name] 0]) 1]
}

set nmos_bottom 0.0
set y $nmos_bottom
set row_y [dict create]
set gate_y [dict create]
# taps: well type and height of each tap stripe, so that no diffusion is 15 um from a tap (LU.2, LU.3)
set taps {}
set type psd
foreach {below above gates} $channels {
    if {$below eq "pair_a"} {
        set nmos_top [expr {$y - $row_gap + 1.0}]
        set pmos_bottom [expr {$nmos_top + 1.0 + 2 * $ring_band + $well_gap}]
        set y [expr {$pmos_bottom + 1.0}]
        set type nsd
    } elseif {$y > $nmos_bottom} {
        lappend taps [list $type [expr {$y - $row_gap / 2.0}]]
    }
    set yb [expr {$y + [row_height $below] / 2.0}]
    dict set row_y $below $yb
    set bottom [expr {$yb + [device_w $below] / 2.0 + $strap_to}]
    set k 0
    foreach net $gates {
        dict lappend gate_y $below [list $net [expr {$bottom + $strap_gap + ($k + 0.5) * $gate_pitch}]]
        incr k
    }
    set top [expr {$bottom + [channel_height $gates]}]
    lappend taps [list $type [expr {($bottom + $top) / 2.0}]]
    if {$above ne ""} {
        set ya [expr {$top + [device_w $above] / 2.0 + $strap_to}]
        dict set row_y $above $ya
        dict set gate_y $above [dict get $gate_y $below]
        set y [expr {$ya + [row_height $above] / 2.0 + $row_gap}]
    } else {
        set y [expr {$top + $row_gap}]
    }
}
set pmos_top [expr {$y - $row_gap + 1.0}]

# DEVICES
# A unit's fingers alternate source and drain stripes on metal 1, a source first.
# Each stripe drops a via1 onto its net's metal 2 track over the row; the gate contacts
# are strapped on metal 1 on the channel side and reach their track by a metal 1 stub.
set tracks {}
proc track_y {name net} {
    global rows row_y
    lassign [dict get $rows $name] cell dummy units side order
    set w [device_w $name]
    set pitch [expr {($w - 1.0) / [llength $order]}]
    set k [lsearch $order $net]
    return [expr {[dict get $row_y $name] - $w / 2.0 + 0.5 + ($k + 0.5) * $pitch}]
}
proc track_width {name} {
    global rows
    set w [device_w $name]
    set order [lindex [dict get $rows $name] 4]
    return [expr {min(1.5, ($w - 1.0) / [llength $order] - 0.6)}]
}

proc draw_row {name} {
    global rows row_y gate_y kinds size nets unit_gap stub_offset
    global stripe_pitch stripe_half strap_from strap_to gate_metal_inset
    lassign [dict get $rows $name] cell dummy units side order
    set y [dict get $row_y $name]
    set dummy_device [expr {[string match *pfet* [lindex $kinds($cell) 0]] ? "DP" : "DN"}]
    set members [concat [list $dummy_device] $units [list $dummy_device]]
    set x [expr {-[row_width [dict get $rows $name]] / 2.0 + $unit_gap}]
    set track_w [track_width $name]
    foreach device $members {
        set unit_cell [expr {$device in {DP DN} ? $dummy : $cell}]
        lassign $kinds($unit_cell) model w l nf
        set width [lindex $size($unit_cell) 0]
        set ux [expr {$x + $width / 2.0}]
        place_centred $unit_cell $ux $y
        if {$device ni {DP DN}} {
            set height [lindex $size($unit_cell) 1]
            lappend ::units [list $device [expr {$ux - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$ux + $width / 2.0}] [expr {$y + $height / 2.0}]]
        }
        lassign $nets($device) source drain gate
        set pitch [expr {$l + $stripe_pitch}]
        set first [expr {$ux - $nf / 2.0 * $pitch}]
        set last [expr {$ux + $nf / 2.0 * $pitch}]
        set strap_in [expr {$y + $side * ($w / 2.0 + $strap_from)}]
        set strap_out [expr {$y + $side * ($w / 2.0 + $strap_to)}]
        rect metal1 [expr {$first + $gate_metal_inset}] $strap_in [expr {$last - $gate_metal_inset}] $strap_out
        if {$device in {DP DN}} {
            # dummy: gate and every stripe tied to the rail
            rect metal1 [expr {$first - $stripe_half}] [expr {$y + $side * ($w / 2.0 - 1.5)}] [expr {$last + $stripe_half}] $strap_out
        } else {
            set gy [lindex [lsearch -inline -index 0 [dict get $gate_y $name] $gate] 1]
            set sx [expr {$ux - $side * $stub_offset}]
            rect metal1 [expr {$sx - 0.2}] $strap_in [expr {$sx + 0.2}] [expr {$gy + 0.2 * $side}]
            via via1 $sx $gy 0.4 0.4
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            via via1 [expr {$first + $k * $pitch}] [track_y $name $net] 0.26 [expr {$track_w - 0.1}]
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    foreach net $order {
        lappend ::tracks [list $net [track_y $name $net] $track_w]
    }
}

set units {}
dict for {name row} $rows {
    draw_row $name
}
dict for {name gates} $gate_y {
    foreach gate $gates { lappend tracks [list {*}$gate $gate_track] }
}
# a channel's tracks are listed by both of its rows
set tracks [lsort -unique $tracks]

# TRACKS AND SPINES
# Metal 2 tracks span the ring's inside; rails reach the ring, ports reach the edge.
set spans [dict create]
foreach track $tracks {
    lassign $track net y w
    if {$net in {VDD VSS}} {
        set x1 [expr {$ring_left + $ring_band / 2.0}]
        set x2 [expr {$ring_right - $ring_band / 2.0}]
        via via1 $x1 $y 0.4 [expr {$w - 0.1}]
        via via1 $x2 $y 0.4 [expr {$w - 0.1}]
        rect metal2 [expr {$x1 - 0.3}] [expr {$y - $w / 2.0}] [expr {$x2 + 0.3}] [expr {$y + $w / 2.0}]
    } elseif {$net in $edge_pins} {
        rect metal2 $edge_left [expr {$y - $w / 2.0}] $edge_right [expr {$y + $w / 2.0}]
        if {$net in {INP FB VBP}} { pin $net metal2 [expr {$edge_left + 0.3}] $y } else { pin $net metal2 [expr {$edge_right - 0.3}] $y }
    } else {
        rect metal2 $track_left [expr {$y - $w / 2.0}] $track_right [expr {$y + $w / 2.0}]
    }
    if {[dict exists $spine_x $net]} {
        via via2 [dict get $spine_x $net] $y 0.4 0.4
        dict lappend spans $net $y
    }
}

# COMPENSATION
# Cc in one row below the NMOS ring, over no device. Bottom plates (OUT) are joined on metal 3
# between the units and along the row's foot, which runs to OUT's spine; top plates (Y) are
# joined on metal 4 over a bus above the row, which meets Y's spine by via3. X's spine reaches
# as low as Y's, so the two carry the same metal 3.
lassign $size(cc_unit) cc_bw cc_bh
set cc_left [expr {$xc - ($cc_units - 1) / 2.0 * $cc_pitch - $cc_bw / 2.0}]
set cc_right [expr {$xc + ($cc_units - 1) / 2.0 * $cc_pitch + $cc_bw / 2.0}]
set bus_y [expr {$nmos_bottom - 1.0 - $ring_band - $cc_clear}]
set cc_top [expr {$bus_y - 1.0}]
set cc_bottom [expr {$cc_top - $cc_bh}]
set cc_boxes {}
for {set c 0} {$c < $cc_units} {incr c} {
    set cx [expr {$xc + ($c - ($cc_units - 1) / 2.0) * $cc_pitch}]
    set cy [expr {$cc_bottom + $cc_bh / 2.0}]
    place_centred cc_unit $cx $cy
    lappend cc_boxes [list [expr {$cx - $cc_bw / 2.0}] $cc_bottom [expr {$cx + $cc_bw / 2.0}] $cc_top]
    rect metal4 [expr {$cx - $cc_bw / 2.0 + $plate_left}] $cy [expr {$cx + $cc_bw / 2.0 - $plate_right}] [expr {$bus_y + 0.5}]
    if {$c < $cc_units - 1} {
        rect metal3 [expr {$cx + $cc_bw / 2.0 - 0.05}] $cc_bottom [expr {$cx + $cc_pitch - $cc_bw / 2.0 + 0.05}] $cc_top
    }
}
set out_y [expr {$cc_bottom - 1.0}]
set out_spine [dict get $spine_x OUT]
# the foot runs on to the left edge, where OUT's port sits
rect metal3 $edge_left [expr {$out_y - 0.5}] $cc_right [expr {$cc_bottom + 0.05}]
pin OUT metal3 [expr {$edge_left + 0.3}] [expr {$out_y - 0.2}]
dict lappend spans OUT $out_y
set y_spine [dict get $spine_x Y]
rect metal4 [expr {$cc_left + $plate_left}] [expr {$bus_y - 0.5}] [expr {$y_spine + 0.3}] [expr {$bus_y + 0.5}]
via via3 $y_spine $bus_y 0.4 0.4
dict lappend spans Y $bus_y
dict lappend spans X $bus_y

dict for {net list} $spans {
    set x [dict get $spine_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$list] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$list] + 0.4}]
    rect metal3 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
    if {$net ne "OUT"} { pin $net metal3 $x [expr {($y1 + $y2) / 2.0}] }
}

# RINGS
set ring_inner_left [expr {$ring_left + $ring_band}]
set ring_inner_right [expr {$ring_right - $ring_band}]
ring psd $ring_inner_left [expr {$nmos_bottom - 1.0}] $ring_inner_right $nmos_top $ring_band
ring nsd $ring_inner_left $pmos_bottom $ring_inner_right $pmos_top $ring_band
foreach tap $taps {
    lassign $tap type y
    tap_stripe $type $ring_inner_left [expr {$y - $ring_band / 2.0}] $ring_inner_right [expr {$y + $ring_band / 2.0}] [expr {$ring_band / 2.0}]
}
rect nwell [expr {$ring_left - 1.0}] [expr {$pmos_bottom - $ring_band - 1.0}] [expr {$ring_right + 1.0}] [expr {$pmos_top + $ring_band + 1.0}]
# the rails' ports on metal 1 stubs from the rings to the left edge
foreach {net y} [list VDD [expr {($pmos_bottom + $pmos_top) / 2.0}] VSS [expr {($nmos_bottom + $nmos_top) / 2.0}]] {
    rect metal1 $edge_left [expr {$y - 0.5}] $ring_left [expr {$y + 0.5}]
    pin $net metal1 [expr {$edge_left + 0.3}] $y
}

# FILL BLOCKAGE
# The chip's metal fill stays off both rings with every matched row inside them, and off Cc.
fill_block $ring_left [expr {$nmos_bottom - 1.0 - $ring_band}] $ring_right [expr {$pmos_top + $ring_band}]
fill_block $cc_left $cc_bottom $cc_right $cc_top

# COVER
# MIM, metal 3 and metal 4 over each matched device's units, from the script's rectangles and
# the MIM units' boxes (each counted whole on all three layers). Magic then looks under each
# unit's box itself; where the two disagree the report fails.
proc union_area {boxes} {
    set xs {}; set ys {}
    foreach b $boxes { lassign $b x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
            foreach b $boxes {
                lassign $b x1 y1 x2 y2
                if {$x1 <= $xa && $xb <= $x2 && $y1 <= $ya && $yb <= $y2} {
                    set area [expr {$area + ($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    return $area
}
proc clip {box unit} {
    lassign $box x1 y1 x2 y2
    lassign $unit u1 v1 u2 v2
    set a1 [expr {max($x1, $u1)}]; set b1 [expr {max($y1, $v1)}]
    set a2 [expr {min($x2, $u2)}]; set b2 [expr {min($y2, $v2)}]
    if {$a2 <= $a1 || $b2 <= $b1} { return {} }
    return [list $a1 $b1 $a2 $b2]
}
set cover_layers {mimcap metal3 metal4}
# Magic selects paint only in expanded cells.
select top cell
expand
select clear
foreach box $cc_boxes {
    foreach layer $cover_layers { lappend drawn [list $layer {*}$box] }
}
array set expected [list S1 $pair_units S2 $pair_units F1 $pair_units F2 $pair_units \
    TS $tail_units TF $tail_units TO $load_out_units LX $load_units LY $load_units MO $cs_units]
foreach device {S1 S2 F1 F2 TS TF TO LX LY MO} {
    set boxes {}
    foreach u $units {
        if {[lindex $u 0] eq $device} { lappend boxes [lrange $u 1 4] }
    }
    if {[llength $boxes] != $expected($device)} {
        fail "cover: $device has [llength $boxes] units drawn, $expected($device) expected"
    }
    set line "cover $device ([llength $boxes] units):"
    set total 0.0
    foreach layer $cover_layers {
        set area 0.0
        foreach unit $boxes {
            set parts {}
            foreach r $drawn {
                if {[lindex $r 0] ne $layer} continue
                set part [clip [lrange $r 1 4] $unit]
                if {[llength $part]} { lappend parts $part }
            }
            set here [union_area $parts]
            lassign $unit u1 v1 u2 v2
            box values [grid $u1] [grid $v1] [grid $u2] [grid $v2]
            select clear
            select area $layer
            set seen [llength [lindex [what -list] 0]]
            select clear
            if {($here > 0) != ($seen > 0)} {
                fail "cover: $device's unit at ($u1, $v1): $layer [expr {$seen ? {seen by Magic} : {not seen by Magic}}], [format %.3f $here] um^2 from the rectangles"
            }
            set area [expr {$area + $here}]
        }
        append line [format " %s %.3f um^2" [expr {$layer eq "mimcap" ? "capm" : $layer}] $area]
        set total [expr {$total + $area}]
    }
    puts $line
    if {$total > 0} { fail "cover: $device lies under MIM or metal 3/4" }

    # every unit wholly under the fill blockage
    foreach unit $boxes {
        set parts {}
        foreach b $fill_boxes {
            set part [clip $b $unit]
            if {[llength $part]} { lappend parts $part }
        }
        lassign $unit u1 v1 u2 v2
        if {[union_area $parts] < ($u2 - $u1) * ($v2 - $v1) - 1e-6} {
            fail "cover: $device's unit at ($u1, $v1) is not wholly under the fill blockage"
        }
    }
    puts "fill blockage over $device: every unit"
}

# OUTPUT
drc_report
write_gds gg_dda $gds_file

# MIRROR LOADS
# Magic's flat C-only extraction, as the sign-off's: X's and Y's capacitance to each net, and OUT's
# coupling to each. X's and Y's couplings to mirror partners (INP and INN, FB and REF, SS and SF,
# VDD) must agree within 10 %; a pair outside is marked (LVS, not this report, refuses a miswired
# core). X carries the gates of both loads and Y the
# output device's and Cc, so their couplings to VSS and OUT are printed beside them; a second
# extraction with Cc's units taken out splits OUT's coupling to Y, and the top cell's own
# wires give OUT's coupling to X and Y through the routes alone.
set ext_dir [file join [file dirname $gds_file] gg_dda_ext]
# The extraction names a cell's .ext after the file the cell was created as, not its name in the GDS,
# which ext2spice looks for; with a path of their own the renamed cells' .ext take their GDS names.
foreach cell [cellname list allcells] {
    if {[string match gg_dda_* $cell]} { cellname filepath $cell . }
}
proc extract_caps {dir} {
    file mkdir $dir
    set here [pwd]
    cd $dir
    select top cell
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o gg_dda.spice
    cd $here
    set caps [dict create]
    set handle [open [file join $dir gg_dda.spice] r]
    while {[gets $handle line] >= 0} {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn]?)} $line -> a b value prefix]} continue
        set femto [expr {$value * [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 {} 1e15} $prefix]}]
        set a [string toupper $a]; set b [string toupper $b]
        if {$a eq "VSUBS"} { set a VSS }
        if {$b eq "VSUBS"} { set b VSS }
        foreach {p q} [list $a $b $b $a] {
            set before [expr {[dict exists $caps $p $q] ? [dict get $caps $p $q] : 0.0}]
            dict set caps $p $q [expr {$before + $femto}]
        }
    }
    close $handle
    if {![dict exists $caps X] || ![dict exists $caps Y]} { fail "mirror loads: X or Y missing from the extraction" }
    return $caps
}
proc coupling {caps a b} { return [expr {[dict exists $caps $a $b] ? [dict get $caps $a $b] : 0.0}] }
proc total {caps net} {
    set sum 0.0
    foreach value [dict values [dict get $caps $net]] { set sum [expr {$sum + $value}] }
    return $sum
}
set caps [extract_caps [file join $ext_dir whole]]
puts [format "mirror loads: X %.1f fF, Y %.1f fF in all; OUT to X %.2f fF, to Y %.1f fF" \
    [total $caps X] [total $caps Y] [coupling $caps OUT X] [coupling $caps OUT Y]]
foreach {x_net y_net} {INN INP FB REF SS SF SF SS INP INN REF FB VDD VDD} {
    set cx [coupling $caps X $x_net]
    set cy [coupling $caps Y $y_net]
    set spread [expr {abs($cx - $cy) / max($cx, $cy, 1e-9)}]
    puts [format "  X to %s %.2f fF, Y to %s %.2f fF: %.1f %%%s" $x_net $cx $y_net $cy [expr {100 * $spread}] \
        [expr {$spread > 0.10 ? ", OUTSIDE 10 %" : ""}]]
}
puts [format "  X to VSS %.1f fF (with the gates of both loads), Y to VSS %.1f fF (with the output device's gates)" \
    [coupling $caps X VSS] [coupling $caps Y VSS]]
for {set c 0} {$c < $cc_units} {incr c} {
    select cell cc_unit_$c
    delete
}
set routes [extract_caps [file join $ext_dir routes]]
puts [format "  OUT to Y: Cc's units and their fringe %.1f fF; with them taken out %.2f fF, the output device's own wiring and the routes" \
    [expr {[coupling $caps OUT Y] - [coupling $routes OUT Y]}] [coupling $routes OUT Y]]
# the top cell's own wires alone: its .ext lists their couplings in aF between top-level nets
set wires [dict create]
set handle [open [file join $ext_dir whole gg_dda.ext] r]
while {[gets $handle line] >= 0} {
    if {[regexp {^cap "(OUT|X|Y)" "(OUT|X|Y)" ([0-9.eE+-]+)} $line -> a b value]} {
        dict set wires [lsort [list $a $b]] [expr {$value / 1000.0}]
    }
}
close $handle
puts [format "  the top cell's wires alone: OUT to X %.2f fF, OUT to Y %.2f fF, X to Y %.1f fF" \
    [expr {[dict exists $wires {OUT X}] ? [dict get $wires {OUT X}] : 0.0}] \
    [expr {[dict exists $wires {OUT Y}] ? [dict get $wires {OUT Y}] : 0.0}] \
    [expr {[dict exists $wires {X Y}] ? [dict get $wires {X Y}] : 0.0}]]
finish
