# PARAMETERS
# String: one res_high_po_0p69 l=0.5 unit, drawn upright. Columns are series chains, rows are the
# 132 step rows (bottom 4, codes 127, the lone step above MID's chain); each code step is one row of
# 16 units joined by a tap line at every row boundary, so a step's units spread over the array width.
# 0.51: at the kit's 0.5 the generator's body falls under Magic's own poly.1a width
set unit_l 0.51
set column_pitch 1.6
set row_pitch 5.16
set code_columns 16
set bottom_rows 4
set code_rows 127
# the bottom's four strings of four sit in the middle code columns
set bottom_first 6
# MID's divider: L below MID (142 units), U above it (149 units and the lone step), in columns
# L U U L so both share a centroid; each column's run is centred on the array
set extra {L {30 100} U {29 103} U {29 102} L {31 101}}
# switch tree: nfet_01v8_lvt 16/0.15, one finger, drawn lying; inverters pfet 2/0.15, nfet 1/0.15;
# levels 0 and 1 in a column of level_pitch each, levels 2 to 6 together in a third
set switch_w 16;  set switch_l 0.15
set level_pitch 21.0
set tree_left 40.0
set mim_side 30;  set mim_units 12
# MIM pitch leaves room for bottom-plate metal 3 between units (capm.8)
set mim_pitch_y 31
set line_w 0.3
set track_w 0.4
set band 0.6

# GENERATOR GEOMETRY
# Measured on the kit's generators. Resistor: heads' metal 1 at x 0.05..0.64, y 0.03..2.135 and
# 2.525..4.63 of a 0.69 x 4.66 box. Switch, lying (rotated 90): stripes at y 0.03..0.26 and
# 0.47..0.70 along x 0.13..16.13, gate pad at x 16.29..16.52, y 0.22..0.51.
# Inverter nfet (gate pad on top) 0.73 x 1.57, pfet (pad below) 1.09 x 2.81 with its n-well.
# MIM: top plate (metal 4) between plate_left and plate_right of the unit's box; the bottom plate comes up
# to metal 4 on its right side.
set head_x 0.345
set head_low 0.03
set head_high 4.63
set unit_h 4.66
set plate_left 0.395
set plate_right 1.855
set gds_file build/layout/gg_dac.gds
set ports {VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID}

# HELPERS
set block gg_dac
source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# UNITS
generate res_unit sky130_fd_pr__res_high_po_0p69 l $unit_l guard 0
generate switch_unit sky130_fd_pr__nfet_01v8_lvt w $switch_w l $switch_l nf 1 guard 0 botc 0
generate inv_n sky130_fd_pr__nfet_01v8 w 1 guard 0 botc 0
generate inv_p sky130_fd_pr__pfet_01v8 w 2 guard 0 topc 0
# power-down: the string's top switch 100/0.3 as 25 fingers of 4 um, gate contacts on top; its
# inverter pfet 0.84/1 (gate pad below) and nfet 0.42/1 (gate pad on top)
lassign [generate top_switch sky130_fd_pr__pfet_01v8 w 4 l 0.3 nf 25 guard 0 botc 0] switch_wide switch_high
generate en_p sky130_fd_pr__pfet_01v8 w 0.84 l 1 guard 0 topc 0
generate en_n sky130_fd_pr__nfet_01v8 w 0.42 l 1 guard 0 botc 0
lassign [generate mim_unit sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side] mim_bw mim_bh

load gg_dac
box values 0 0 0 0

# ARRAY GRID
# Column 0 and the last are dummies, then the divider columns, then the code columns; row -1 and
# the last are dummies.
set first_code [expr {1 + [llength $extra] / 2}]
set last_column [expr {$first_code + $code_columns}]
set rows [expr {$bottom_rows + $code_rows + 1}]
proc cx {column} { return [expr {$column * $::column_pitch}] }
proc ry {row} { return [expr {$row * $::row_pitch}] }
proc head {column} { return [expr {[cx $column] + $::head_x}] }
proc low_head {row} { return [expr {[ry $row] + 1.0}] }
proc high_head {row} { return [expr {[ry $row] + $::unit_h - 1.0}] }
proc gap {row} { return [expr {[ry $row] + $::unit_h + ($::row_pitch - $::unit_h) / 2.0}] }
proc channel {column} { return [expr {[cx $column] + 0.69 + ($::column_pitch - 0.69) / 2.0}] }
# metal 1 over a column's rows first..last, heads and the gaps between them
proc join_rows {column first last} {
    rect metal1 [expr {[cx $column] + 0.05}] [expr {[ry $first] + $::head_low}] [expr {[cx $column] + 0.64}] [expr {[ry $last] + $::head_high}]
}
proc bridge {column row} {
    rect metal1 [expr {[cx $column] + 0.05}] [expr {[ry $row] + $::head_high}] [expr {[cx $column] + 0.64}] [expr {[ry [expr {$row + 1}]] + $::head_low}]
}

for {set column 0} {$column <= $last_column} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        place res_unit [cx $column] [ry $row]
    }
}

# DUMMY RING
# Every dummy is shorted on metal 1 and held at VSS through the ring.
join_rows 0 -1 $rows
join_rows $last_column -1 $rows
rect metal1 [cx 0] [expr {[ry -1] + $head_low}] [expr {[cx $last_column] + 0.69}] [expr {[ry -1] + $head_high}]
rect metal1 [cx 0] [expr {[ry $rows] + $head_low}] [expr {[cx $last_column] + 0.69}] [expr {[ry $rows] + $head_high}]

# BOTTOM AND CODE COLUMNS
set bottom_columns {}
for {set k 0} {$k < 4} {incr k} { lappend bottom_columns [expr {$first_code + $bottom_first + $k}] }
set t127_row [expr {$bottom_rows + $code_rows - 1}]
set lone_row [expr {$rows - 1}]
for {set column $first_code} {$column < $last_column} {incr column} {
    if {$column in $bottom_columns} {
        # VSS at the bottom head, four units, T0
        bridge $column -1
        for {set row 0} {$row < $bottom_rows} {incr row} { bridge $column $row }
    } else {
        join_rows $column -1 [expr {$bottom_rows - 1}]
    }
    for {set row $bottom_rows} {$row < $t127_row} {incr row} { bridge $column $row }
}

# TAP LINES
# T0 and T127 land on the heads beside the unjoined row boundaries; the others on the joins.
set tap_y {}
lappend tap_y [low_head $bottom_rows]
for {set t 1} {$t < 127} {incr t} { lappend tap_y [gap [expr {$bottom_rows + $t - 1}]] }
lappend tap_y [high_head $t127_row]
set p_y [low_head $lone_row]
set tap_left [expr {[head $first_code] - 0.19}]
foreach y $tap_y {
    for {set column $first_code} {$column < $last_column} {incr column} { via via1 [head $column] $y }
}
for {set column $first_code} {$column < $last_column} {incr column} { via via1 [head $column] $p_y }

# LONE STEP AND TOP
# The lone step's 16 units run from P to TOP, the power-down switch's drain; their top heads are joined
# on metal 1.
set vdd_y [expr {[ry $lone_row] + ($head_high + 2.525) / 2.0}]
rect metal1 [expr {[cx $first_code] + 0.05}] [expr {[ry $lone_row] + 2.525}] [expr {[cx [expr {$last_column - 1}]] + 0.64}] [expr {[ry $lone_row] + $head_high}]

# DIVIDER COLUMNS
set column 1
set ends {}
foreach {chain span} $extra {
    lassign $span first last
    join_rows $column -1 [expr {$first - 1}]
    join_rows $column [expr {$last + 1}] $rows
    for {set row $first} {$row < $last} {incr row} { bridge $column $row }
    lappend ends [list $chain $column $first $last]
    incr column
}
lassign [lindex $ends 0] - col_a first_a last_a
lassign [lindex $ends 1] - col_b first_b last_b
lassign [lindex $ends 2] - col_c first_c last_c
lassign [lindex $ends 3] - col_d first_d last_d

# L: T127 down column D, across to column A, up to MID. Where a metal 2 track ends at a via's centre, the
# via's metal 2 also reaches 0.03 past the cut along y: with the fill blockage read back as obstruction
# metal, Magic's DRC counts the track's side no longer (met2.5).
set x [channel $col_d]
set y_top_d [high_head $last_d]
wire metal2 $track_w $x [lindex $tap_y end] [head $first_code] [lindex $tap_y end]
wire metal2 $track_w $x $y_top_d $x [expr {[lindex $tap_y end] + $track_w / 2.0}]
via via1 [head $col_d] $y_top_d {} {} 0.03
wire metal2 $track_w [head $col_d] $y_top_d $x $y_top_d
set y_low_d [low_head $first_d]
set y_low_a [low_head $first_a]
via via1 [head $col_d] $y_low_d {} {} 0.03
via via1 [head $col_a] $y_low_a {} {} 0.03
wire metal2 $track_w [expr {[head $col_a] - $track_w / 2.0}] $y_low_d [head $col_d] $y_low_d
wire metal2 $track_w [head $col_a] $y_low_a [head $col_a] $y_low_d
# MID: top of A to top of B
set y_mid_a [high_head $last_a]
set y_mid_b [high_head $last_b]
set x_mid [channel $col_a]
via via1 [head $col_a] $y_mid_a {} {} 0.03
via via1 [head $col_b] $y_mid_b {} {} 0.03
wire metal2 $track_w [head $col_a] $y_mid_a $x_mid $y_mid_a
wire metal2 $track_w $x_mid $y_mid_b [head $col_b] $y_mid_b
wire metal2 $track_w $x_mid [expr {$y_mid_a - $track_w / 2.0}] $x_mid [expr {$y_mid_b + $track_w / 2.0}]
# U: down column B, across to C at the bottom, up to P
rect metal1 [expr {[cx $col_b] + 0.05}] [expr {[ry $first_b] + $head_low}] [expr {[cx $col_c] + 0.64}] [expr {[ry $first_b] + 1.5}]
set y_top_c [high_head $last_c]
set x [channel $col_c]
via via1 [head $col_c] $y_top_c {} {} 0.03
wire metal2 $track_w [head $col_c] $y_top_c $x $y_top_c
wire metal2 $track_w $x [expr {$y_top_c - $track_w / 2.0}] $x $p_y
wire metal2 $track_w [expr {$x - $track_w / 2.0}] $p_y [expr {[head [expr {$last_column - 1}]] + 0.19}] $p_y

# SWITCH TREE
# Levels 0 and 1 lie in a column each to the right of the array. A mux there is two switches whose
# drains face each other, joined by a metal 1 bar; its output leaves on metal 2 at the bar's middle and
# is the next level's input, so every route is straight. A switch's source sits on its input line.
# Gates: the lower switch of a pair (A) on D_kB, the upper (B) on D_k.
proc level_x {k} { return [expr {$::tree_left + $k * $::level_pitch}] }
set rail_low -10.0
set vss_top 688.8
set inputs $tap_y
set input_left $tap_left
set gate_low {}
for {set k 0} {$k < 2} {incr k} {
    set x [level_x $k]
    set line_a [expr {$x + 17.4}]
    set line_b [expr {$x + 18.4}]
    set outputs {}
    foreach {ya yb} $inputs {
        set y0a [expr {$ya - 0.115}]
        set y0b [expr {$yb - 0.615}]
        place switch_unit $x $y0a 90
        place switch_unit $x $y0b 90
        foreach y [list $ya $yb] {
            wire metal2 $track_w $input_left $y [expr {$x + 0.79}] $y
            via via1 [expr {$x + 0.6}] $y
        }
        set bar [expr {$x + 8.13}]
        rect metal1 [expr {$bar - 0.2}] [expr {$y0a + 0.47}] [expr {$bar + 0.2}] [expr {$y0b + 0.26}]
        set ym [expr {($ya + $yb) / 2.0}]
        via via1 $bar $ym
        lappend outputs $ym
        # gates
        rect metal1 [expr {$x + 16.29}] [expr {$y0a + 0.22}] $line_a [expr {$y0a + 0.51}]
        via via1 [expr {$x + 16.405}] [expr {$y0b + 0.365}]
        via via1 $line_b [expr {$y0b + 0.365}]
        wire metal2 0.26 [expr {$x + 16.2}] [expr {$y0b + 0.365}] $line_b [expr {$y0b + 0.365}]
    }
    dict set gate_low $k [expr {[lindex $inputs 0] - 1.0}]
    set inputs $outputs
    set input_left [expr {$x + 8.13 - 0.19}]
}

# Levels 2 to 6 share one column. Its 62 switches sit at the nodes of the tree in order, one a node:
# each of level 1's 32 outputs holds a level-2 switch on its own line, and each output of levels 2 to 5
# holds a switch of the next level, half-way between that output's two inputs; REF, the output of
# level 6, has none. All switches lie alike, source stripe below, drain stripe above. A mux's two
# drains are joined by its level's bar, a metal 2 line in its own track over the switches, and its
# output is that bar where it crosses the next switch's source stripe. The bars of one level never
# overlap, and REF's node is crossed by no bar but level 6's, in the rightmost track.
# The ten gate lines run on metal 1 beside the switches; each gate reaches its line on metal 2.
set column_x [level_x 2]
proc bar_x {k} { return [expr {$::column_x + 2.0 + 2.2 * ($k - 2)}] }
# line 2(k-2) carries D_kB, line 2(k-2)+1 D_k
proc gate_x {i} { return [expr {$::column_x + 17.2 + 0.7 * $i}] }
set column_tap [expr {$column_x + 24.3}]
set x_vdd [expr {$column_x + 25.3}]
set right_edge [expr {$column_x + 26.0}]

# a switch at node y: source stripe centred at y + 0.03, drain stripe at y + 0.47, gate pad at y + 0.25;
# a via onto a stripe sits 0.01 off its centre, away from the other stripe, whose metal 1 it then clears
# by 0.145
set column_gates {}
proc column_switch {y gate} {
    global column_x column_gates
    place switch_unit $column_x [expr {$y - 0.115}] 90
    set yg [expr {$y + 0.25}]
    via via1 [expr {$column_x + 16.405}] $yg
    via via1 [gate_x $gate] $yg
    wire metal2 0.26 [expr {$column_x + 16.2}] $yg [gate_x $gate] $yg
    dict lappend column_gates $gate $yg
}
set nodes $inputs
set top_node [lindex $nodes end]
for {set k 2} {$k < 7} {incr k} {
    set outputs {}
    foreach {ya yb} $nodes {
        foreach y [list $ya $yb] gate [list [expr {2 * ($k - 2)}] [expr {2 * ($k - 2) + 1}]] {
            column_switch $y $gate
            if {$k == 2} {
                wire metal2 $track_w $input_left $y [expr {$column_x + 0.79}] $y
                via via1 [expr {$column_x + 0.6}] $y
            } else {
                via via1 [bar_x [expr {$k - 1}]] [expr {$y + 0.02}]
            }
            via via1 [bar_x $k] [expr {$y + 0.48}]
        }
        wire metal2 0.4 [bar_x $k] [expr {$ya + 0.47 - 0.19}] [bar_x $k] [expr {$yb + 0.47 + 0.19}]
        lappend outputs [expr {($ya + $yb) / 2.0}]
    }
    set nodes $outputs
}
set ref_y [lindex $nodes 0]
wire metal2 $track_w [expr {[bar_x 6] - 0.2}] $ref_y $right_edge $ref_y
pin REF metal2 [expr {$right_edge - 0.3}] $ref_y

# The gate lines run up past the top switch, then step left on metal 2, one a line below VDD's metal 2,
# to the inverters above the switches.
set jog_low [expr {$top_node + 1.2}]
set jog_pitch 0.95
proc inverter_a {k} { return [expr {$::column_x + 1.6 + 3.0 * ($k - 2)}] }
for {set i 0} {$i < 10} {incr i} {
    set k [expr {2 + $i / 2}]
    set x_top [expr {[inverter_a $k] + ($i % 2)}]
    set y_jog [expr {$jog_low + $i * $jog_pitch}]
    set low [expr {[tcl::mathfunc::min {*}[dict get $column_gates $i]] - 0.2}]
    wire metal1 $line_w [gate_x $i] $low [gate_x $i] [expr {$y_jog + 0.19}]
    via via1 [gate_x $i] $y_jog
    via via1 $x_top $y_jog
    wire metal2 0.26 $x_top $y_jog [gate_x $i] $y_jog
    dict set jog_y $i $y_jog
}
set vdd_y [expr {[ry $lone_row] + ($head_high + 2.525) / 2.0}]
if {[dict get $jog_y 9] + 0.19 + 0.14 > $vdd_y - 0.4} { fail "the gate lines' steps reach VDD's line" }

# SUBSTRATE TAPS
# A stripe before level 0, after levels 0 and 1 and after the column, from the bottom rail to the top one.
proc tap_column {x y1 y2} {
    tap_stripe psd [expr {$x - $::band / 2.0}] $y1 [expr {$x + $::band / 2.0}] $y2 [expr {$::band / 2.0}]
    foreach y [list $y1 $y2] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
set tap_xs [list [expr {$tree_left - 1.4}] [expr {[level_x 0] + 19.6}] [expr {[level_x 1] + 19.6}] $column_tap]
foreach x $tap_xs {
    tap_column $x $rail_low $vss_top
    via via1 $x $vss_top
}

# INVERTERS
# Above the tree: input D_k (line b, also the pin), output D_kB (line a); levels 0 and 1 over their own
# gate lines, levels 2 to 6 in a row over the column at 3 um. The n-wells share one strip with an
# n-tap stripe to VDD.
set yn [expr {$vss_top + 1.0}]
set yp [expr {$yn + 1.9}]
set vdd_top [expr {$yp + 5.8}]
set pin_y [expr {$vdd_top + 1.5}]
set yt [expr {$yp + 3.6}]
proc ntap_contact {xt} {
    global yt vdd_top
    rect viali [expr {$xt - 0.085}] [expr {$yt - 0.085}] [expr {$xt + 0.085}] [expr {$yt + 0.085}]
    rect metal1 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
    via via1 $xt $yt
    wire metal2 0.3 $xt $yt $xt $vdd_top
}
for {set k 0} {$k < 7} {incr k} {
    if {$k < 2} {
        set x [level_x $k]
        set a [expr {$x + 17.4}]
        wire metal1 $line_w $a [dict get $gate_low $k] $a [expr {$yp + 1.5}]
        wire metal1 $line_w [expr {$a + 1.0}] [dict get $gate_low $k] [expr {$a + 1.0}] $pin_y
        ntap_contact [expr {$x + 10.0}]
    } else {
        set a [inverter_a $k]
        wire metal1 $line_w $a [expr {[dict get $jog_y [expr {2 * ($k - 2)}]] - 0.19}] $a [expr {$yp + 1.5}]
        wire metal1 $line_w [expr {$a + 1.0}] [expr {[dict get $jog_y [expr {2 * ($k - 2) + 1}]] - 0.19}] [expr {$a + 1.0}] $pin_y
    }
    set b [expr {$a + 1.0}]
    set xn [expr {$a - 1.35}]
    place inv_n $xn $yn
    place inv_p [expr {$xn - 0.18}] $yp
    pin D$k metal1 $b [expr {$pin_y - 0.2}]
    # input: the two gate pads joined, to line b over metal 2
    rect metal1 [expr {$xn + 0.22}] [expr {$yn + 1.29}] [expr {$xn + 0.51}] [expr {$yp + 0.295}]
    set yg [expr {($yn + 1.29 + $yp + 0.295) / 2.0}]
    via via1 [expr {$xn + 0.365}] $yg
    via via1 $b $yg
    wire metal2 0.26 [expr {$xn + 0.365}] $yg $b $yg
    # output: both drains to line a
    rect metal1 [expr {$xn + 0.47}] [expr {$yn + 0.3}] [expr {$a + 0.15}] [expr {$yn + 0.9}]
    rect metal1 [expr {$xn + 0.47}] [expr {$yp + 1.0}] [expr {$a + 0.15}] [expr {$yp + 2.0}]
    # sources
    via via1 [expr {$xn + 0.145}] [expr {$yn + 0.45}]
    wire metal2 0.3 [expr {$xn + 0.145}] $vss_top [expr {$xn + 0.145}] [expr {$yn + 0.45}]
    via via1 [expr {$xn + 0.145}] [expr {$yp + 2.1}]
    wire metal2 0.3 [expr {$xn + 0.145}] [expr {$yp + 2.1}] [expr {$xn + 0.145}] $vdd_top
}
ntap_contact [expr {$column_x + 16.5}]
set well_left [expr {[level_x 0] + 8.0}]
set well_right [expr {$column_x + 18.0}]
rect nwell $well_left $yp $well_right [expr {$yp + 4.6}]
rect nsd [expr {$well_left + 0.5}] [expr {$yt - $band / 2.0}] [expr {$well_right - 0.5}] [expr {$yt + $band / 2.0}]
rect locali [expr {$well_left + 0.5}] [expr {$yt - 0.085}] [expr {$well_right - 0.5}] [expr {$yt + 0.085}]
rect nsc [expr {$well_left + 1.5}] [expr {$yt - 0.085}] [expr {$well_right - 1.5}] [expr {$yt + 0.085}]

# RAILS
# VSS: metal 1 along the bottom, the dummy ring, metal 2 over the inverters; VDD: the lone step's
# heads, metal 2 to the right and back over the inverters.
set array_right [expr {[cx $last_column] + 0.69}]
rect metal1 -3.0 [expr {$rail_low - 0.5}] [expr {$column_tap + 0.5}] [expr {$rail_low + 0.5}]
rect metal1 0.05 [expr {$rail_low + 0.5}] [expr {$array_right - 0.05}] [expr {[ry -1] + $head_low}]
rect metal1 0.05 [expr {[ry $rows] + $head_high}] [expr {$array_right - 0.05}] [expr {$vss_top + 0.3}]
wire metal2 0.6 1.0 $vss_top [expr {$column_tap + 0.3}] $vss_top
for {set column 1} {$column < $last_column} {incr column 2} { via via1 [head $column] $vss_top }
pin VSS metal1 -2.5 $rail_low
wire metal2 0.8 $x_vdd [expr {$vdd_top - 0.4}] $x_vdd $pin_y
wire metal2 0.8 0.5 $vdd_top [expr {$x_vdd + 0.4}] $vdd_top
pin VDD metal2 $x_vdd [expr {$pin_y - 0.2}]

# POWER-DOWN
# Over the array's top left corner, above the VSS line: the top switch in an n-well of its own, its
# sources on a metal 2 line to VDD, its drains on another that TOP reaches on metal 3 from the lone
# step's heads straight below; the inverter that makes ENB from EN to its right, EN's pin in the row of
# the D pins. A stripe's via sits on it; stripe k of a unit is at its first plus k (l + 0.29).
set sx 2.0
set sy $yp
place top_switch $sx $sy
set first [expr {$sx + 0.325}]
set pitch 0.59
set y_source [expr {$sy + 1.0}]
set y_drain [expr {$sy + 3.3}]
for {set k 0} {$k <= 25} {incr k} {
    via via1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $y_drain : $y_source}]
}
wire metal2 0.3 [expr {$sx - 0.9}] $y_source [expr {$first + 25 * $pitch + 0.2}] $y_source
wire metal2 0.3 [expr {$first + $pitch - 0.2}] $y_drain [expr {$first + 25 * $pitch + 0.2}] $y_drain
set gate_top [expr {$sy + $switch_high - 0.065}]
rect metal1 [expr {$first + 0.165}] [expr {$gate_top - 0.23}] [expr {$first + 25 * $pitch - 0.165}] $gate_top
# the well's tap, a stripe down the switch's left side, and VDD's line up to the top rail
set tx [expr {$sx - 0.9}]
set cut [tap_stripe nsd [expr {$tx - 0.3}] [expr {$sy + 0.3}] [expr {$tx + 0.3}] [expr {$sy + $switch_high - 0.3}]]
rect viali {*}$cut
rect metal1 [expr {$tx - 0.2}] [expr {$y_source - 0.19}] [expr {$tx + 0.2}] [expr {[lindex $cut 3] + 0.05}]
via via1 $tx $y_source
wire metal2 0.3 $tx [expr {$y_source - 0.15}] $tx $vdd_top
# TOP: the lone step's heads, metal 2, then metal 3 up across the VSS lines onto the drains' line
set x_top [expr {$first + 14 * $pitch}]
via via1 [expr {$x_top - 0.6}] $vdd_y
wire metal2 0.4 [expr {$x_top - 0.6}] $vdd_y $x_top $vdd_y
via via2 $x_top $vdd_y {} {} 0.03
wire metal3 0.4 $x_top $vdd_y $x_top $y_drain
via via2 $x_top $y_drain {} {} 0.03
pin TOP metal3 $x_top [expr {($vdd_y + $y_drain) / 2.0}]
# inverter: nfet above the VSS line, pfet over it in the switch's well, gate pads facing
set xn [expr {$sx + $switch_wide + 1.5}]
set xp [expr {$xn - 0.18}]
place en_n $xn $yn
place en_p $xp $yp
rect metal1 [expr {$xn + 0.645}] [expr {$yn + 0.71}] [expr {$xn + 0.935}] [expr {$yp + 0.295}]
set y_in [expr {($yn + 0.94 + $yp + 0.065) / 2.0}]
set x_en [expr {$xn + 3.5}]
via via1 [expr {$xn + 0.79}] $y_in
via via1 $x_en $y_in
wire metal2 0.26 [expr {$xn + 0.79}] $y_in $x_en $y_in
wire metal1 $line_w $x_en [expr {$y_in - 0.19}] $x_en $pin_y
pin EN metal1 $x_en [expr {$pin_y - 0.2}]
# ENB: both drains, joined by a jog to their right that keeps 0.14 um from the gate pads between them, then
# up from the pfet's drain and left onto the switch's gate strap
rect metal1 [expr {$xn + 1.32}] [expr {$yn + 0.3}] [expr {$xn + 1.93}] [expr {$yn + 0.56}]
rect metal1 [expr {$xn + 1.7}] [expr {$yn + 0.3}] [expr {$xn + 1.93}] [expr {$yp + 1.05}]
rect metal1 [expr {$xn + 1.32}] [expr {$yp + 0.61}] [expr {$xn + 1.93}] [expr {$yp + 1.05}]
rect metal1 [expr {$xn + 1.32}] [expr {$yp + 0.61}] [expr {$xn + 1.55}] $gate_top
rect metal1 [expr {$first + 24 * $pitch}] [expr {$gate_top - 0.23}] [expr {$xn + 1.55}] $gate_top
pin ENB metal1 [expr {$xn + 1.435}] [expr {$yp + 3.0}]
# sources: nfet to the VSS line, pfet to the VDD line
via via1 [expr {$xn + 0.145}] [expr {$yn + 0.32}]
wire metal2 0.3 [expr {$xn + 0.145}] $vss_top [expr {$xn + 0.145}] [expr {$yn + 0.32}]
via via1 [expr {$xn + 0.145}] [expr {$yp + 1.0}]
wire metal2 0.3 [expr {$xn + 0.145}] [expr {$yp + 1.0}] [expr {$xn + 0.145}] $vdd_top
# the well's second tap, right of the inverter, so that no p-diffusion lies 15 um from a tap (LU.3)
set tx2 [expr {$xn + 2.5}]
set cut [tap_stripe nsd [expr {$tx2 - 0.3}] [expr {$sy + 0.3}] [expr {$tx2 + 0.3}] [expr {$sy + $switch_high - 0.3}]]
rect viali {*}$cut
rect metal1 [expr {$tx2 - 0.2}] [expr {[lindex $cut 1] - 0.05}] [expr {$tx2 + 0.2}] [expr {[lindex $cut 3] + 0.05}]
via via1 $tx2 [expr {[lindex $cut 3] - 0.2}]
wire metal2 0.3 $tx2 [expr {[lindex $cut 3] - 0.35}] $tx2 $vdd_top
rect nwell [expr {$tx - 0.8}] [expr {$sy - 0.2}] [expr {$tx2 + 0.8}] [expr {$sy + $switch_high + 0.2}]
# a substrate tap beside the inverter's nfet, under the VSS line
set px [expr {$xn + 2.5}]
set cut [tap_stripe psd [expr {$px - 0.3}] [expr {$vss_top - 1.0}] [expr {$px + 0.3}] [expr {$yn + 1.5}]]
rect viali {*}$cut
rect metal1 [expr {$px - 0.2}] [expr {[lindex $cut 1] - 0.05}] [expr {$px + 0.2}] [expr {[lindex $cut 3] + 0.05}]

# MID DECOUPLING
# MIM units in one column over levels 0 and 1, short of level 1's gate lines, clear of the string, with MID's line
# inside its span, so MID's metal 4 runs straight from the divider onto the column's plates and
# nowhere over a gate line (level 0's lie under the VSS bottom plates). (Each unit's right side carries its bottom plate up to metal 4, so two
# columns could only be joined outside the units, over the gate lines.) Bottom plates (VSS) are joined
# on metal 3 between the units and reach the VSS line over the inverters on metal 3; top plates (MID)
# are joined on metal 4 up the column.
set y_mid [expr {($y_mid_a + $y_mid_b) / 2.0}]
set mx [expr {[level_x 0] + 2.0}]
set block_h [expr {($mim_units - 1) * $mim_pitch_y + $mim_bh}]
set mim_top [expr {$vss_top - 3.0}]
set my [expr {$mim_top - $block_h}]
if {$y_mid < $my + $mim_bh / 2.0 || $mim_top < $top_node + 1.0} { fail "the MIM column misses MID's line or the tree" }
set mim_right [expr {$mx + $mim_bw}]
if {$mim_right > [level_x 1] + 16.5} { fail "the MIM reaches level 1's gate lines" }
for {set r 0} {$r < $mim_units} {incr r} {
    set uy [expr {$my + $r * $mim_pitch_y}]
    place mim_unit $mx $uy
    if {$r < $mim_units - 1} {
        rect metal4 [expr {$mx + $plate_left}] [expr {$uy + $mim_bh / 2.0}] [expr {$mx + $mim_bw - $plate_right}] [expr {$uy + $mim_pitch_y + $mim_bh / 2.0}]
        set gy [expr {$uy + $mim_bh}]
        rect metal3 $mx [expr {$gy - 0.05}] $mim_right [expr {$uy + $mim_pitch_y + 0.05}]
    }
}
set x_link [expr {$mx + 10.0}]
wire metal3 1.0 $x_link [expr {$mim_top - 0.5}] $x_link [expr {$vss_top + 0.3}]
via via2 $x_link $vss_top

# MID
# On metal 3 to the left edge, and on metal 4 into the MIM's first column.
via via2 $x_mid $y_mid
via via3 $x_mid $y_mid
wire metal3 0.4 -3.0 $y_mid [expr {$x_mid + 0.2}] $y_mid
pin MID metal3 -2.7 $y_mid
wire metal4 1.0 [expr {$x_mid - 0.3}] $y_mid [expr {$mx + $plate_left + 1.0}] $y_mid

# FILL BLOCKAGE
# Over the resistor array and its dummy ring, so that the chip's metal fill cannot land on it
fill_block -1.0 [expr {[ry -1] - 1.0}] [expr {$array_right + 1.0}] [expr {[ry [expr {$rows + 1}]] + 1.0}]

# OUTPUT
# Written flat: in a hierarchical write Magic leaves the dense units' RPM as holes in the parent's
# merged RPM, and the units read back as generic poly.
cellname rename gg_dac gg_dac_placed
flatten gg_dac
load gg_dac
# The GDS is written before the DRC check, whose CIF style leaves the array's RPM short in a
# later write.
write_gds gg_dac $gds_file
drc_report
finish
