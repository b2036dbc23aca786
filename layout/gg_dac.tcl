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
# switch tree: nfet_01v8_lvt 16/0.15, one finger, drawn lying; inverters pfet 2/0.15, nfet 1/0.15
set switch_w 16;  set switch_l 0.15
set level_pitch 21.0
set tree_left 40.0
set mim_side 30;  set mim_units 12;  set mim_columns 2
# MIM pitch leaves room for bottom-plate metal 3 between units (capm.8)
set mim_pitch_x 32;  set mim_pitch_y 31
set line_w 0.3
set track_w 0.4
set band 0.6

# GENERATOR GEOMETRY
# Measured on the kit's generators. Resistor: heads' metal 1 at x 0.05..0.64, y 0.03..2.135 and
# 2.525..4.63 of a 0.69 x 4.66 box. Switch, lying (rotated 90): stripes at y 0.03..0.26 and
# 0.47..0.70 along x 0.13..16.13, gate pad at x 16.29..16.52, y 0.22..0.51.
# Inverter nfet (gate pad on top) 0.73 x 1.57, pfet (pad below) 1.09 x 2.81 with its n-well.
# MIM: top plate (metal 4) between plate_left and plate_right of the unit's box.
set head_x 0.345
set head_low 0.03
set head_high 4.63
set unit_h 4.66
set plate_left 0.395
set plate_right 1.855
set gds_file build/layout/gg_dac.gds
set ports {VDD VSS D0 D1 D2 D3 D4 D5 D6 REF MID}

# HELPERS
snap internal
proc grid {um} { return [expr {round($um * 200)}] }
proc microns {internal} { return [expr {$internal / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

# Each metal reaches 0.06 past the cut's box in one direction (via.5a and its like).
proc via {layer x y {w 0} {h 0}} {
    set cut [dict get {via1 0.26 via2 0.28 via3 0.32} $layer]
    if {$w == 0} { set w $cut }
    if {$h == 0} { set h $cut }
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $layer]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $layer]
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

# horizontal and vertical wires of width w on their centre line
proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc generate {name device parameters} {
    load $name
    box values 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
}

proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orient
    select clear
}

# UNITS
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l $unit_l
dict set p guard 0
generate res_unit sky130_fd_pr__res_high_po_0p69 $p
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w $switch_w
dict set p l $switch_l
dict set p nf 1
dict set p guard 0
dict set p botc 0
generate switch_unit sky130_fd_pr__nfet_01v8_lvt $p
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 1
dict set p guard 0
dict set p botc 0
generate inv_n sky130_fd_pr__nfet_01v8 $p
set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 2
dict set p guard 0
dict set p topc 0
generate inv_p sky130_fd_pr__pfet_01v8 $p
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $mim_side
dict set p l $mim_side
generate mim_unit sky130_fd_pr__cap_mim_m3_1 $p
load mim_unit
select top cell
lassign [select bbox] bx1 by1 bx2 by2
set mim_bw [microns [expr {$bx2 - $bx1}]]
set mim_bh [microns [expr {$by2 - $by1}]]
select clear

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

# LONE STEP AND VDD
# The lone step's 16 units run from P to VDD; their top heads are joined on metal 1.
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

# L: T127 down column D, across to column A, up to MID
set x [channel $col_d]
set y_top_d [high_head $last_d]
hwire metal2 $x [head $first_code] [lindex $tap_y end] $track_w
vwire metal2 $x $y_top_d [expr {[lindex $tap_y end] + $track_w / 2.0}] $track_w
via via1 [head $col_d] $y_top_d
hwire metal2 [head $col_d] $x $y_top_d $track_w
set y_low_d [low_head $first_d]
set y_low_a [low_head $first_a]
via via1 [head $col_d] $y_low_d
via via1 [head $col_a] $y_low_a
hwire metal2 [expr {[head $col_a] - $track_w / 2.0}] [head $col_d] $y_low_d $track_w
vwire metal2 [head $col_a] $y_low_a $y_low_d $track_w
# MID: top of A to top of B
set y_mid_a [high_head $last_a]
set y_mid_b [high_head $last_b]
set x_mid [channel $col_a]
via via1 [head $col_a] $y_mid_a
via via1 [head $col_b] $y_mid_b
hwire metal2 [head $col_a] $x_mid $y_mid_a $track_w
hwire metal2 $x_mid [head $col_b] $y_mid_b $track_w
vwire metal2 $x_mid [expr {$y_mid_a - $track_w / 2.0}] [expr {$y_mid_b + $track_w / 2.0}] $track_w
# U: down column B, across to C at the bottom, up to P
rect metal1 [expr {[cx $col_b] + 0.05}] [expr {[ry $first_b] + $head_low}] [expr {[cx $col_c] + 0.64}] [expr {[ry $first_b] + 1.5}]
set y_top_c [high_head $last_c]
set x [channel $col_c]
via via1 [head $col_c] $y_top_c
hwire metal2 [head $col_c] $x $y_top_c $track_w
vwire metal2 $x [expr {$y_top_c - $track_w / 2.0}] $p_y $track_w
hwire metal2 [expr {$x - $track_w / 2.0}] [expr {[head [expr {$last_column - 1}]] + 0.19}] $p_y $track_w

# SWITCH TREE
# Level k switches lie in a column to the right of the array. A mux is two switches whose drains
# face each other, joined by a metal 1 bar; its output leaves on metal 2 at the bar's middle and is
# the next level's input, so every route is straight. A switch's source sits on its input line.
# Gates: the lower switch of a pair (A) on D_kB, the upper (B) on D_k.
proc level_x {k} { return [expr {$::tree_left + $k * $::level_pitch}] }
set rail_low -10.0
set vss_top 688.8
set inputs $tap_y
set input_left $tap_left
set gate_low {}
for {set k 0} {$k < 7} {incr k} {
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
            hwire metal2 $input_left [expr {$x + 0.79}] $y $track_w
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
        hwire metal2 [expr {$x + 16.2}] $line_b [expr {$y0b + 0.365}] 0.26
    }
    dict set gate_low $k [expr {[lindex $inputs 0] - 1.0}]
    set inputs $outputs
    set input_left [expr {$x + 8.13 - 0.19}]
}
set ref_y [lindex $inputs 0]
set right_edge [expr {[level_x 7] + 4.0}]
hwire metal2 $input_left $right_edge $ref_y $track_w
pin REF metal2 [expr {$right_edge - 0.3}] $ref_y

# SUBSTRATE TAPS
# A stripe before level 0 and after every level, from the bottom rail to the top one.
proc tap_stripe {x y1 y2} {
    global band
    rect psd [expr {$x - $band / 2.0}] $y1 [expr {$x + $band / 2.0}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 - $band / 2.0}] [expr {$x + 0.085}] [expr {$y2 + $band / 2.0}]
    rect psc [expr {$x - 0.085}] [expr {$y1 + 1.0}] [expr {$x + 0.085}] [expr {$y2 - 1.0}]
    foreach y [list $y1 $y2] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
set tap_xs [list [expr {$tree_left - 1.4}]]
for {set k 0} {$k < 7} {incr k} { lappend tap_xs [expr {[level_x $k] + 19.6}] }
foreach x $tap_xs {
    tap_stripe $x $rail_low $vss_top
    via via1 $x $vss_top
}

# INVERTERS
# Above the tree, one over each level's gate lines: input D_k (line b, also the pin), output D_kB
# (line a). The n-wells share one strip with an n-tap stripe to VDD.
set yn [expr {$vss_top + 1.0}]
set yp [expr {$yn + 1.9}]
set vdd_top [expr {$yp + 5.8}]
set pin_y [expr {$vdd_top + 1.5}]
for {set k 0} {$k < 7} {incr k} {
    set x [level_x $k]
    set a [expr {$x + 17.4}]
    set b [expr {$x + 18.4}]
    set xn [expr {$a - 1.35}]
    place inv_n $xn $yn
    place inv_p [expr {$xn - 0.18}] $yp
    # gate lines from the lowest switch up
    vwire metal1 $a [dict get $gate_low $k] [expr {$yp + 1.5}] $line_w
    vwire metal1 $b [dict get $gate_low $k] $pin_y $line_w
    pin D$k metal1 $b [expr {$pin_y - 0.2}]
    # input: the two gate pads joined, to line b over metal 2
    rect metal1 [expr {$xn + 0.22}] [expr {$yn + 1.29}] [expr {$xn + 0.51}] [expr {$yp + 0.295}]
    set yg [expr {($yn + 1.29 + $yp + 0.295) / 2.0}]
    via via1 [expr {$xn + 0.365}] $yg
    via via1 $b $yg
    hwire metal2 [expr {$xn + 0.365}] $b $yg 0.26
    # output: both drains to line a
    rect metal1 [expr {$xn + 0.47}] [expr {$yn + 0.3}] [expr {$a + 0.15}] [expr {$yn + 0.9}]
    rect metal1 [expr {$xn + 0.47}] [expr {$yp + 1.0}] [expr {$a + 0.15}] [expr {$yp + 2.0}]
    # sources
    via via1 [expr {$xn + 0.145}] [expr {$yn + 0.45}]
    vwire metal2 [expr {$xn + 0.145}] $vss_top [expr {$yn + 0.45}] 0.3
    via via1 [expr {$xn + 0.145}] [expr {$yp + 2.1}]
    vwire metal2 [expr {$xn + 0.145}] [expr {$yp + 2.1}] $vdd_top 0.3
    # n-tap contact to VDD between inverters
    set xt [expr {$x + 10.0}]
    set yt [expr {$yp + 3.6}]
    rect viali [expr {$xt - 0.085}] [expr {$yt - 0.085}] [expr {$xt + 0.085}] [expr {$yt + 0.085}]
    rect metal1 [expr {$xt - 0.2}] [expr {$yt - 0.2}] [expr {$xt + 0.2}] [expr {$yt + 0.2}]
    via via1 $xt $yt
    vwire metal2 $xt $yt $vdd_top 0.3
}
set well_left [expr {[level_x 0] + 8.0}]
set well_right [expr {[level_x 6] + 20.5}]
rect nwell $well_left $yp $well_right [expr {$yp + 4.6}]
set yt [expr {$yp + 3.6}]
rect nsd [expr {$well_left + 0.5}] [expr {$yt - $band / 2.0}] [expr {$well_right - 0.5}] [expr {$yt + $band / 2.0}]
rect locali [expr {$well_left + 0.5}] [expr {$yt - 0.085}] [expr {$well_right - 0.5}] [expr {$yt + 0.085}]
rect nsc [expr {$well_left + 1.5}] [expr {$yt - 0.085}] [expr {$well_right - 1.5}] [expr {$yt + 0.085}]

# RAILS
# VSS: metal 1 along the bottom, the dummy ring, metal 2 over the inverters; VDD: the lone step's
# heads, metal 2 to the right and back over the inverters.
set array_right [expr {[cx $last_column] + 0.69}]
rect metal1 -3.0 [expr {$rail_low - 0.5}] [expr {[level_x 6] + 20.5}] [expr {$rail_low + 0.5}]
rect metal1 0.05 [expr {$rail_low + 0.5}] [expr {$array_right - 0.05}] [expr {[ry -1] + $head_low}]
rect metal1 0.05 [expr {[ry $rows] + $head_high}] [expr {$array_right - 0.05}] [expr {$vss_top + 0.3}]
hwire metal2 1.0 [expr {[level_x 6] + 20.0}] $vss_top 0.6
for {set column 1} {$column < $last_column} {incr column 2} { via via1 [head $column] $vss_top }
pin VSS metal1 -2.5 $rail_low
set x_vdd [expr {[level_x 7] + 2.0}]
via via1 [head [expr {$last_column - 1}]] $vdd_y
hwire metal2 [head [expr {$last_column - 1}]] [expr {$x_vdd + 0.4}] $vdd_y 0.8
vwire metal2 $x_vdd [expr {$vdd_y - 0.4}] $pin_y 0.8
hwire metal2 [expr {[level_x 0] + 15.0}] [expr {$x_vdd + 0.4}] $vdd_top 0.8
pin VDD metal2 $x_vdd [expr {$pin_y - 0.2}]

# MID DECOUPLING
# MIM units over the switch tree, clear of the string. Bottom plates (VSS) are joined on metal 3
# between the units and reach the bottom rail on metal 3; top plates (MID) are joined on metal 4.
set mim_rows [expr {($mim_units + $mim_columns - 1) / $mim_columns}]
set mx [expr {[level_x 1] + 2.0}]
set my 200.0
set mim_top [expr {$my + ($mim_rows - 1) * $mim_pitch_y + $mim_bh}]
set placed 0
for {set r 0} {$r < $mim_rows} {incr r} {
    for {set c 0} {$c < $mim_columns && $placed < $mim_units} {incr c; incr placed} {
        set ux [expr {$mx + $c * $mim_pitch_x}]
        set uy [expr {$my + $r * $mim_pitch_y}]
        place mim_unit $ux $uy
        set reach [expr {$r < $mim_rows - 1 ? $uy + $mim_pitch_y + $mim_bh / 2.0 : $mim_top + 1.5}]
        rect metal4 [expr {$ux + $plate_left}] [expr {$uy + $mim_bh / 2.0}] [expr {$ux + $mim_bw - $plate_right}] $reach
    }
}
set mim_right [expr {$mx + ($mim_columns - 1) * $mim_pitch_x + $mim_bw}]
for {set c 0} {$c < $mim_columns - 1} {incr c} {
    set gx [expr {$mx + $c * $mim_pitch_x + $mim_bw}]
    rect metal3 [expr {$gx - 0.05}] $my [expr {$mx + ($c + 1) * $mim_pitch_x + 0.05}] $mim_top
}
for {set r 0} {$r < $mim_rows - 1} {incr r} {
    set gy [expr {$my + $r * $mim_pitch_y + $mim_bh}]
    rect metal3 $mx [expr {$gy - 0.05}] $mim_right [expr {$my + ($r + 1) * $mim_pitch_y + 0.05}]
}
set bus_y [expr {$mim_top + 1.0}]
rect metal4 [expr {$mx + $plate_left}] [expr {$bus_y - 0.5}] [expr {$mim_right - $plate_right}] [expr {$bus_y + 0.5}]
set x_link [expr {$mx + 10.0}]
vwire metal3 $x_link [expr {$rail_low - 0.5}] [expr {$my + 0.5}] 1.0
via via2 $x_link $rail_low
via via1 $x_link $rail_low

# MID
# On metal 3 to the left edge, and on metal 4 to the MIM's top plates.
set y_mid [expr {($y_mid_a + $y_mid_b) / 2.0}]
via via2 $x_mid $y_mid
via via3 $x_mid $y_mid
hwire metal3 -3.0 [expr {$x_mid + 0.2}] $y_mid 0.4
pin MID metal3 -2.7 $y_mid
set x_cap [expr {$mx + $mim_pitch_x / 2.0}]
hwire metal4 [expr {$x_mid - 0.3}] [expr {$x_cap + 0.5}] $y_mid 1.0
vwire metal4 $x_cap $bus_y $y_mid 1.0

# OUTPUT
# Written flat: in a hierarchical write Magic leaves the dense units' RPM as holes in the parent's
# merged RPM, and the units read back as generic poly.
cellname rename gg_dac gg_dac_placed
flatten gg_dac
load gg_dac
select top cell
drc style drc(full)
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  [llength $boxes] $why [lrange $boxes 0 1]" }
puts "size: [box width] x [box height]"
# Every cell drawn here but the kit's generated devices carries the block's name, so that the macro reads
# all the blocks' GDS into one library without two cells of one name.
foreach cell [cellname list allcells] {
    if {$cell ne "gg_dac" && ![string match sky130_* $cell] && ![string match gg_dac_* $cell] && $cell ne "(UNNAMED)"} {
        cellname rename $cell gg_dac_$cell
    }
}
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt
