# UNITS
# kind: device w l nf. The pair's 10/1 devices are 2 x 5 um fingers, the mirror's 12.5/8 devices
# two units each.
array set kinds {
    pair     {sky130_fd_pr__nfet_01v8_lvt 5 1 2}
    mirror   {sky130_fd_pr__pfet_01v8_lvt 6.25 8 1}
    keeper   {sky130_fd_pr__nfet_01v8_lvt 2 1 2}
    starter  {sky130_fd_pr__nfet_01v8 1 1 1}
    leaker   {sky130_fd_pr__pfet_01v8_lvt 0.42 20 1}
}

# NETS
# device: kind source drain gate. A unit of nf 2 has its source at both ends.
array set devices {
    N1    {pair VSS VN VN}       N2    {pair RS VBP VN}       DN    {pair VSS VSS VSS}
    P1    {mirror VDD VBP VBP}   P2    {mirror VDD VN VBP}
    XK    {keeper VSS S VN}      XS    {starter VSS VBP S}
    LK1   {leaker L1 S VN}       LK2   {leaker L2 L1 VN}
    LK3   {leaker L3 L2 VN}      LK4   {leaker VDD L3 VN}
}

# ROWS
# Bottom to top, each centred on the axis x = 0, above the degeneration resistor. The 1 : 8 pair is
# one row with the 1 in the middle of the 8 (xn2a..h around xn1) and a dummy at each end; the
# mirror's units are interdigitated, 1 2 2 1; the start-up devices take rows of their own.
set rows {
    pair     {DN N2 N2 N2 N2 N1 N2 N2 N2 N2 DN}
    start    {XK XS}
    mirror   {P1 P2 P2 P1}
    leak     {LK4 LK3 LK2 LK1}
}
set nmos_rows {pair start}

# CHANNELS
# Every row has its gates strapped below it and its source and drain stripes reaching up. A
# channel holds the stripes' tracks of the row below and the gate tracks of the row above,
# bottom to top, one metal 2 track a slot; nets in one slot share it, side by side.
set channels {
    below_pair      {RS VN VSS}
    pair_start      {VSS RS VBP VN S}
    above_start     {VSS S VBP}
    below_mirror    {VBP}
    mirror_leak     {VDD VBP VN}
    above_leak      {VDD {L1 L2 L3} S}
}

# SPINES
# Metal 3, joining a net's tracks, counted in pitches out from the rows.
set spines {VN -1 S -2 VBP 1 RS 2}
set inner_spines {}
set tap_channels {}
set ports {VDD VSS VBP}
set labels {VN RS S}
# EDGE PINS
# A signal port leaves on its metal 2 track for the cell's edge.
set edge_pins {{below_mirror VBP} right}
set pin_reach 2.0

# DEGENERATION
# The two 70 um units lie side by side under the pair, RM joined at their right ends: RS leaves the
# upper unit's left end, the lower unit's left end drops to the ring (VSS).
set resistor_l 70
set resistor_gap 3.0
set resistor_margin 1.5

set unit_gap 1.0
set track_pitch 0.7
set track_w 0.3
set channel_margin 0.6
set spine_pitch 1.0
set spine_width 0.6
set ring_band 0.6
set ring_margin 1.5
set well_gap 2.0
set gds_file build/layout/gg_bias.gds

# GENERATOR GEOMETRY
# A unit's stripes sit at its first stripe plus multiples of l + 0.29; the gate contacts' metal 1
# lies below the diffusion, 0.23 um high, 0.165 um in from the stripes. A resistor lies along x once
# turned; its end contacts' metal 1 spans 0.03 to 2.135 um from either end, 0.05 um in from its sides.
set stripe_pitch 0.29
set stripe_half 0.115
set gate_metal_h 0.23
set gate_metal_inset 0.165
set pad_in 0.03
set pad_out 2.135
set pad_side 0.05

# HELPERS
snap internal
proc grid {um} { return [expr {round($um * 200)}] }
proc microns {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# Each metal reaches 0.06 past the cut's box in one direction (via.5a and its like).
proc via {layer x y w h} {
    set lower [dict get {via1 metal1 via2 metal2} $layer]
    set upper [dict get {via1 metal2 via2 metal3} $layer]
    rect $lower [expr {$x - $w/2.0}] [expr {$y - $h/2.0 - 0.06}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0 + 0.06}]
    rect $upper [expr {$x - $w/2.0 - 0.06}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0 + 0.06}] [expr {$y + $h/2.0}]
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name center $layer
    set index [lsearch $::ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# One generated unit in a cell of its own, gate contacts below only; returns its size and its
# metal 1 box (first stripe's left edge, gate metal's bottom, last stripe's right edge, diffusion top).
proc unit {name device w l nf} {
    set parameters [sky130::${device}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters topc 0
    load $name
    box values 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
    select cell device
    set bounds [select bbox]
    select clear
    flatten ${name}_flat
    load ${name}_flat
    box values -20000 -20000 20000 20000
    select area metal1
    set metal [select bbox]
    select clear
    load $name
    cellname delete ${name}_flat
    return [lmap v [concat [lrange $bounds 2 3] $metal] {microns $v}]
}

foreach kind [array names kinds] {
    set geometry($kind) [unit $kind {*}$kinds($kind)]
}

set resistor [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set resistor l $resistor_l
dict set resistor guard 0
load resistor
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 device {*}$resistor
select cell device
set bounds [select bbox]
select clear
set resistor_length [microns [lindex $bounds 3]]
set resistor_w [microns [lindex $bounds 2]]

load gg_bias
box values 0 0 0 0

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
proc slot_count {channel} {
    global channels
    return [llength [dict get $channels $channel]]
}

set names [dict keys $rows]
set channel_names [dict keys $channels]
# channel below each row and above each row
set below [dict create]
set above [dict create]
for {set k 0} {$k < [llength $names]} {incr k} {
    dict set below [lindex $names $k] [lindex $channel_names [expr {$k < [llength $nmos_rows] ? $k : $k + 1}]]
    dict set above [lindex $names $k] [lindex $channel_names [expr {$k < [llength $nmos_rows] ? $k + 1 : $k + 2}]]
}

# Track y of each channel's slots; rows sit between channels, gate metal at the row's bottom.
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
proc lay_channel {channel y} {
    global slot_y channel_margin track_pitch tap_channels taps
    set y [expr {$y + $channel_margin}]
    if {$channel in $tap_channels} {
        lappend taps [expr {$y + 0.3}]
        set y [expr {$y + 0.6 + $channel_margin}]
    }
    foreach slot [dict get $::channels $channel] {
        dict lappend slot_y $channel [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y + $channel_margin}]
}
set nmos_bottom 0.0
set resistor_x [expr {-$resistor_length / 2.0}]
set resistor_y [list [expr {$nmos_bottom + $resistor_margin}] [expr {$nmos_bottom + $resistor_margin + $resistor_w + $resistor_gap}]]
set y [expr {[lindex $resistor_y 1] + $resistor_w}]
set y [lay_channel [lindex $channel_names 0] $y]
foreach name $names {
    if {$name eq [lindex $names [llength $nmos_rows]]} {
        set nmos_top [expr {$y + 0.4}]
        set pmos_bottom [expr {$nmos_top + 2 * $ring_band + $well_gap}]
        set y [lay_channel [dict get $below $name] [expr {$pmos_bottom + 0.4}]]
    }
    dict set row_y $name $y
    set y [expr {$y + [row_height [dict get $rows $name]]}]
    set y [lay_channel [dict get $above $name] $y]
}
set pmos_top [expr {$y + 0.4}]

# DEVICES
# Stripes climb on metal 1 to their net's track in the channel above; the gate contacts are
# strapped and a stub drops to the gate's track in the channel below. A track spans its stubs
# and its spine; the rails' tracks reach the ring.
set reach [dict create]
proc track_of {channel net} {
    global channels slot_y
    set k 0
    foreach slot [dict get $channels $channel] {
        if {$net in $slot} { return [lindex [dict get $slot_y $channel] $k] }
        incr k
    }
    error "channel $channel has no track for $net"
}
proc stub {channel net x y_from} {
    global reach
    set y [track_of $channel $net]
    rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] $y
    via via1 $x $y 0.26 0.26
    dict lappend reach [list $channel $net] $x
}

dict for {name row} $rows {
    set x [expr {-[row_width $row] / 2.0}]
    set y [dict get $row_y $name]
    foreach device $row {
        lassign $devices($device) kind source drain gate
        lassign $kinds($kind) model w l nf
        lassign $geometry($kind) width height m_left m_bottom m_right m_top
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        getcell $kind
        select clear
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

# RESISTOR
foreach y $resistor_y {
    box values [grid $resistor_x] [grid $y] [grid $resistor_x] [grid $y]
    getcell resistor 90
    select clear
}
lassign $resistor_y lower upper
set right [expr {$resistor_x + $resistor_length}]
rect metal1 [expr {$right - $pad_out}] [expr {$lower + $pad_side}] [expr {$right - $pad_in}] [expr {$upper + $resistor_w - $pad_side}]
rect metal1 [expr {$resistor_x + $pad_in}] [expr {$nmos_bottom - $ring_band / 2.0}] [expr {$resistor_x + $pad_out}] [expr {$lower + $resistor_w - $pad_side}]
stub below_pair RS [expr {$resistor_x + ($pad_in + $pad_out) / 2.0}] [expr {$upper + $resistor_w / 2.0}]

# TRACKS AND SPINES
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
dict for {key list} $spans {
    lassign $key net x
    if {[llength $list] < 2 && $net ni $ports} { error "spine $net joins one track" }
    set y1 [expr {[tcl::mathfunc::min {*}$list] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$list] + 0.4}]
    rect metal3 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
    if {$net in $labels && $net ni $labelled} {
        pin $net metal3 $x [expr {($y1 + $y2) / 2.0}]
        lappend labelled $net
    }
}

# RINGS
# Tap band, contact and mcon stripes kept clear of the corners, metal 1 all round.
proc ring {tap contact x1 y1 x2 y2} {
    global ring_band
    set b $ring_band
    set sides [list \
        [list [expr {$x1 - $b}] [expr {$y1 - $b}] [expr {$x2 + $b}] $y1] \
        [list [expr {$x1 - $b}] $y2 [expr {$x2 + $b}] [expr {$y2 + $b}]] \
        [list [expr {$x1 - $b}] [expr {$y1 - $b}] $x1 [expr {$y2 + $b}]] \
        [list $x2 [expr {$y1 - $b}] [expr {$x2 + $b}] [expr {$y2 + $b}]]]
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        rect $tap $a1 $b1 $a2 $b2
        if {$a2 - $a1 > $b2 - $b1} {
            set ym [expr {($b1 + $b2) / 2.0}]
            rect locali $a1 [expr {$ym - 0.085}] $a2 [expr {$ym + 0.085}]
            rect $contact [expr {$a1 + 1.0}] [expr {$ym - 0.085}] [expr {$a2 - 1.0}] [expr {$ym + 0.085}]
            rect viali [expr {$a1 + 1.0}] [expr {$ym - 0.085}] [expr {$a2 - 1.0}] [expr {$ym + 0.085}]
        } else {
            set xm [expr {($a1 + $a2) / 2.0}]
            rect locali [expr {$xm - 0.085}] $b1 [expr {$xm + 0.085}] $b2
            rect $contact [expr {$xm - 0.085}] [expr {$b1 + 1.0}] [expr {$xm + 0.085}] [expr {$b2 - 1.0}]
            rect viali [expr {$xm - 0.085}] [expr {$b1 + 1.0}] [expr {$xm + 0.085}] [expr {$b2 - 1.0}]
        }
        rect metal1 $a1 $b1 $a2 $b2
    }
}
ring psd psc $ring_inner_left $nmos_bottom $ring_inner_right $nmos_top
ring nsd nsc $ring_inner_left $pmos_bottom $ring_inner_right $pmos_top
foreach y $taps {
    rect psd $ring_inner_left [expr {$y - $ring_band / 2.0}] $ring_inner_right [expr {$y + $ring_band / 2.0}]
    rect locali [expr {$ring_inner_left - $ring_band / 2.0}] [expr {$y - 0.085}] [expr {$ring_inner_right + $ring_band / 2.0}] [expr {$y + 0.085}]
    rect psc [expr {$ring_inner_left + 1.0}] [expr {$y - 0.085}] [expr {$ring_inner_right - 1.0}] [expr {$y + 0.085}]
}
rect nwell [expr {$ring_left - 1.0}] [expr {$pmos_bottom - $ring_band - 1.0}] [expr {$ring_right + 1.0}] [expr {$pmos_top + $ring_band + 1.0}]
# the rails leave their rings for the left edge on metal 1
foreach {net y} [list VDD [expr {($pmos_bottom + $pmos_top) / 2.0}] VSS [expr {($nmos_bottom + $nmos_top) / 2.0}]] {
    rect metal1 $edge_left [expr {$y - $ring_band / 2.0}] $ring_left [expr {$y + $ring_band / 2.0}]
    pin $net metal1 [expr {$edge_left + 0.3}] $y
}

# OUTPUT
# The GDS is written before the full DRC style is chosen, which changes the GDS output style and
# drops the resistors' RPM implant.
select top cell
# Every cell drawn here but the kit's generated devices carries the block's name, so that the macro reads
# all the blocks' GDS into one library without two cells of one name.
foreach cell [cellname list allcells] {
    if {$cell ne "gg_bias" && ![string match sky130_* $cell] && ![string match gg_bias_* $cell] && $cell ne "(UNNAMED)"} {
        cellname rename $cell gg_bias_$cell
    }
}
file mkdir [file dirname $gds_file]
gds write $gds_file
drc style drc(full)
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why [lrange $boxes 0 1]" }
puts "size: [box width] x [box height]"
quit -noprompt
