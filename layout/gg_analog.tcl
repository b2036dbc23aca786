# gg_analog: the five drawn leaves placed and wired with straight routes, and the macro's LEF
#
# Floorplan, placed with the core at the origin and moved at the end so that the lower left corner is (0, 0):
#   - the DAC on top, turned (90h): REF leaves its lower edge over the gap beside the core, MID its upper
#     edge, the D pins its left edge, which is the macro's;
#   - below it, left to right: the comparator under the feedback string, the string (flipped, v) with FB and
#     VDD level with the core's, a 24 um gap that carries FB, REF, VBP and the gain-trim lines, then the core;
#   - the bias above the string, VBP level with the core's VBP;
#   - a VSS ring inside a VDD ring, both on metal 4; every signal leaves under them on metal 2 or 3;
#   - every leaf's rails strap to the rings; the comparator's, which reach its right edge only, go down its
#     side and under it to the left rings.
# Pins: EN, D0..D6, GT0..GT2, CMP_CLK and CMP_Q on the left edge (the logic's side); OUT, INP, INN, VDD and VSS
# on the lower edge. EN enters the DAC beside the D pins; the bias's EN joins it by a line left of MID's route.
# FB and REF, the core's inputs, are short and shielded by VSS: FB crosses the gap on metal 2 between a
# metal 1 plate and a metal 3 plate; REF rises on metal 3 between two metal 3 guards under a metal 4 cover.
# MID goes round the DAC's left side on metal 3 (never over its resistor array) and down on metal 4; OUT runs
# along the string's lower edge on metal 4; the two enter the comparator's INN and INP at its two edges on
# metal 2, alike, and no route crosses the comparator.

set leaves {gg_bias gg_comp gg_dac gg_dda gg_fbstring}
set gds_file build/layout/gg_analog.gds
set lef_file build/lef/gg_analog
set ports {VDD VSS EN INP INN OUT GT0 GT1 GT2 D0 D1 D2 D3 D4 D5 D6 CMP_CLK CMP_Q}

# PARAMETERS
# clearance between blocks, and the gap between the string and the core that carries FB, REF and VBP
set block_gap 10.0
set min_clear 5.0
set fb_gap 24.0
# REF rises in the gap with a guard 1.5 um to each side, where the DAC's MID then lands mid_clear left of the
# string; the gain-trim lines come down the gap between the string and REF, 1.5 um apart
set guard_pitch 1.5
set mid_clear 6.0
set gt_pitch 1.5
# signal width on metal 2, 3 and 4
set wire 0.5
# rings: 3 um of metal 4 each, 2 um apart, 4 um inside the outer edge of the routes; pins 2 um outside
set ring_width 3.0
set ring_space 2.0
set ring_margin 4.0
set pin_margin 2.0
set strap 1.0

# HELPERS
set block gg_analog
source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# The routes' vias: cuts of 0.4 um, the upper metal also 0.03 past the cut along y, which metal 3 over
# via2 needs (met3.4).
set cut {0.4 0.4 0.03}

# Vias from one metal to another, each cut 0.6 um further along x and joined by the metal they share:
# Magic's contacts are not drawn one on another.
proc stack {x y from to {dx 1}} {
    set order {metal1 metal2 metal3 metal4}
    set i [lsearch $order $from]
    while {$i < [lsearch $order $to]} {
        via "via[expr {$i + 1}]" $x $y {*}$::cut
        incr i
        if {$i < [lsearch $order $to]} {
            set next [expr {$x + $dx * 0.6}]
            rect [lindex $order $i] [expr {min($x,$next) - 0.26}] [expr {$y - 0.26}] [expr {max($x,$next) + 0.26}] [expr {$y + 0.26}]
            set x $next
        }
    }
}

# getcell's orientations as maps of a child's point
proc transform {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        v   { return [list $x [expr {-$y}]] }
        h   { return [list [expr {-$x}] $y] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
        default { fail "no map for orientation $orient" }
    }
}

# LEAVES
# Each leaf's GDS is read as it stands (readonly: written back byte for byte); every leaf names its own
# cells after itself, so only the kit's generated devices, alike by name and content, are shared. Its
# bounding box and the centre of every label the routes use are read, in its own um, before the top is
# opened.
gds readonly true
array set used {
    gg_dda {VDD VSS INP INN FB REF OUT VBP}
    gg_fbstring {VDD VSS OUT FB GT0 GT1 GT2}
    gg_dac {VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID}
    gg_comp {VDD VSS CLK INP INN Q}
    gg_bias {VDD VSS EN VBP}
}
foreach leaf $leaves {
    set path build/layout/$leaf.gds
    if {![file exists $path]} { fail "there is no file $path: draw the leaves first" }
    gds read $path
    load $leaf
    select top cell
    set bbox($leaf) [lmap v [box values] {microns $v}]
    select clear
    foreach name $used($leaf) {
        box values 0 0 0 0
        if {[catch {findlabel $name}]} { fail "$leaf has no label $name" }
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { fail "$leaf has no label $name" }
        set labels($leaf,$name) [list [microns [expr {($x1 + $x2) / 2.0}]] [microns [expr {($y1 + $y2) / 2.0}]]]
    }
}
proc label_of {leaf name} {
    global labels
    if {![info exists labels($leaf,$name)]} { fail "$leaf,$name was not read" }
    return $labels($leaf,$name)
}

# placements: instance {leaf orientation x y}
array set placed {}
proc at {inst name} {
    global placed
    lassign $placed($inst) leaf orient x y
    lassign [label_of $leaf $name] px py
    lassign [transform $orient $px $py] tx ty
    return [list [expr {$x + $tx}] [expr {$y + $ty}]]
}
proc extent {inst} {
    global placed bbox
    lassign $placed($inst) leaf orient x y
    lassign $bbox($leaf) x1 y1 x2 y2
    lassign [transform $orient $x1 $y1] ax ay
    lassign [transform $orient $x2 $y2] bx by
    return [list [expr {$x + min($ax,$bx)}] [expr {$y + min($ay,$by)}] [expr {$x + max($ax,$bx)}] [expr {$y + max($ay,$by)}]]
}
proc ax {inst name} { return [lindex [at $inst $name] 0] }
proc ay {inst name} { return [lindex [at $inst $name] 1] }

# PLACEMENT
# Positions follow from the leaves' own labels, so a leaf redrawn keeps its routes straight.
set placed(xdda) {gg_dda 0 0.0 0.0}
lassign [extent xdda] dda_left dda_bottom dda_right dda_top

# the string flipped (v), FB level with the core's FB and its VDD with the core's VDD, its right edge fb_gap
# from the core
lassign $bbox(gg_fbstring) - - fb_right -
set fbx [expr {$dda_left - $fb_gap - $fb_right}]
set fby [expr {[ay xdda FB] + [lindex [label_of gg_fbstring FB] 1]}]
set placed(xfb) [list gg_fbstring v $fbx $fby]
lassign [extent xfb] fb_x1 fb_y1 fb_x2 fb_y2

# the bias above the string, VBP level with the core's VBP, its right edge in line with the string's
lassign $bbox(gg_bias) - - bias_right -
set bx [expr {$fb_x2 - $bias_right}]
set by [expr {[ay xdda VBP] - [lindex [label_of gg_bias VBP] 1]}]
set placed(xbias) [list gg_bias 0 $bx $by]
lassign [extent xbias] bias_x1 bias_y1 bias_x2 bias_y2
if {$bias_y1 < $fb_y2 + $min_clear} { fail "the bias overlaps the string" }

# the DAC turned, its REF over the gap, its lower edge block_gap above the row
lassign [label_of gg_dac REF] - dac_ref_y
lassign [label_of gg_dac MID] - dac_mid_y
set ref_x [expr {$fb_x1 - $mid_clear + $dac_mid_y - $dac_ref_y}]
if {$ref_x - $guard_pitch < $fb_x2 + 4 * $gt_pitch || $ref_x + $guard_pitch + 1.0 > $dda_left} {
    fail "REF at $ref_x leaves no room in the gap"
}
lassign $bbox(gg_dac) - - dac_right -
set row_top [expr {max($dda_top, $bias_y2)}]
set dac_x [expr {$ref_x + $dac_ref_y}]
set dac_y [expr {$row_top + $block_gap + $dac_right}]
set placed(xdac) [list gg_dac 90h $dac_x $dac_y]
lassign [extent xdac] dac_x1 dac_y1 dac_x2 dac_y2

# the comparator mirrored (h) under the string, its INN edge 3 um right of MID's line
set mid_x [ax xdac MID]
lassign $bbox(gg_comp) comp_left - - comp_top
set cx [expr {$mid_x + 3.0 - $comp_left}]
set cy [expr {$fb_y1 - $block_gap - 4.0 - $comp_top}]
set placed(xcomp) [list gg_comp h $cx $cy]
lassign [extent xcomp] comp_x1 comp_y1 comp_x2 comp_y2
if {$comp_x2 > $dda_left - $block_gap} { fail "the comparator reaches the core" }

load gg_analog
foreach inst {xdda xfb xbias xdac xcomp} {
    lassign $placed($inst) leaf orient x y
    box values 0 0 0 0
    getcell $leaf $orient child 0 0 parent [grid $x] [grid $y]
    identify $inst
    select clear
}

# ROUTES
# FB: straight across the gap on metal 2, the string's FB onto the core's FB; VDD likewise, the string's onto
# the core's line, which the right ring feeds
set fb_y [ay xdda FB]
wire metal2 $wire [expr {$fb_x2 - 0.3}] $fb_y [expr {$dda_left + 0.3}] $fb_y
lassign [at xdda VDD] - vdd_y
wire metal2 1.5 [expr {$fb_x2 - 0.3}] $vdd_y [expr {$dda_left + 2.2}] $vdd_y
# REF: from the core's REF along metal 2 to ref_x, then up on metal 3 into the DAC's REF
set ref_y [ay xdda REF]
set ref_top [expr {$dac_y1 + 4.0}]
wire metal2 $wire $ref_x $ref_y [expr {$dda_left + 0.3}] $ref_y
via via2 $ref_x $ref_y {*}$::cut
wire metal3 $wire $ref_x $ref_y $ref_x $ref_top
via via2 $ref_x $ref_top {*}$::cut

# SHIELDS
# metal 1 under FB, joined to the string's VSS ring at its right edge; metal 3 over FB, 0.3 clear of REF's via
rect metal1 [expr {$fb_x2 - 2.3}] [expr {$fb_y - 0.8}] [expr {$dda_left - 0.5}] [expr {$fb_y + 0.8}]
set plate_top [expr {$ref_y - 0.2 - 0.38}]
rect metal3 [expr {$fb_x2 - 0.3}] [expr {$fb_y - 0.7}] [expr {$dda_left - 0.5}] $plate_top
# guards beside REF on metal 3, from the plate up to a VSS strap on metal 4 under the DAC; a metal 4 cover
set shield_y [expr {($row_top + $dac_y1) / 2.0}]
foreach side {-1 1} {
    set gx [expr {$ref_x + $side * $guard_pitch}]
    wire metal3 0.4 $gx [expr {$fb_y - 0.7}] $gx [expr {$shield_y + 0.2}]
    via via3 $gx $shield_y {*}$::cut
}
rect metal4 [expr {$ref_x - $guard_pitch - 0.26}] [expr {$ref_y + 1.0}] [expr {$ref_x + $guard_pitch + 0.26}] $shield_y

# VBP: straight on metal 2 from the bias's edge, under REF and its guards, onto the core's VBP
set vbp_y [ay xdda VBP]
wire metal2 $wire [expr {$bias_x2 - 0.3}] $vbp_y [expr {$dda_left + 0.3}] $vbp_y

# MID: out of the DAC's upper edge, round its left side on metal 3 (never over its resistor array), along
# the channel under it, then down on metal 4 into the comparator's INN
lassign [at xdac MID] mid_x -
set out_y [expr {$comp_y2 + 4.0}]
lassign [at xcomp INN] - inn_y
lassign [at xcomp INP] - inp_y
set mid_over [expr {$dac_y2 + 2.5}]
set mid_side [expr {$dac_x1 - 4.5}]
set mid_under [expr {$row_top + 2.5}]
wire metal3 0.44 $mid_x [expr {$dac_y2 - 1.0}] $mid_x [expr {$mid_over + 0.25}]
wire metal3 $wire [expr {$mid_x + 0.22}] $mid_over [expr {$mid_side - 0.25}] $mid_over
wire metal3 $wire $mid_side [expr {$mid_over + 0.25}] $mid_side [expr {$mid_under - 0.25}]
wire metal3 $wire [expr {$mid_side - 0.25}] $mid_under $mid_x $mid_under
via via3 $mid_x $mid_under {*}$::cut
wire metal4 $wire $mid_x $mid_under $mid_x $inn_y
stack [expr {$mid_x + 0.6}] $inn_y metal2 metal4 -1
wire metal2 $wire [expr {$mid_x + 0.6}] $inn_y [expr {$comp_x1 + 0.3}] $inn_y

# OUT: from the core's OUT foot at its lower left corner up its edge and along the string's lower edge on
# metal 4, down into the comparator's INP beside MID, and up the string's left side into its OUT
lassign [at xdda OUT] out_x -
lassign [at xfb OUT] fbo_x fbo_y
set out_left [expr {$fb_x1 - $mid_clear / 2.0}]
set out_rise [expr {$out_x + 1.0}]
via via3 $out_rise [expr {$dda_bottom + 0.78}] {*}$::cut
wire metal4 $wire $out_rise [expr {$dda_bottom + 0.78}] $out_rise $out_y
wire metal4 $wire [expr {$out_rise + 0.25}] $out_y $out_left $out_y
set out_drop [expr {$comp_x2 + 4.0}]
wire metal4 $wire $out_drop $out_y $out_drop $inp_y
stack [expr {$out_drop - 0.6}] $inp_y metal2 metal4
wire metal2 $wire [expr {$comp_x2 - 0.3}] $inp_y [expr {$out_drop - 0.6}] $inp_y
wire metal4 $wire $out_left $out_y $out_left $fbo_y
set fbo_via [expr {$fbo_x + 3.0}]
wire metal4 $wire $out_left $fbo_y $fbo_via $fbo_y
stack $fbo_via $fbo_y metal2 metal4 -1

# EDGE
# Everything drawn so far, and the comparator's VDD line below it, lies inside these bounds.
set comp_vdd_y [expr {min($dda_bottom, $comp_y1) - 4.0}]
set inner_x1 [expr {$mid_side - 1.5}]
set inner_x2 [expr {max($dac_x2, $dda_right + 7.0) + 4.0}]
set inner_y1 [expr {$comp_vdd_y - 1.0}]
set inner_y2 [expr {$mid_over + 1.0}]
set vss_x1 [expr {$inner_x1 - $ring_margin - $ring_width}]
set vss_x2 [expr {$inner_x2 + $ring_margin + $ring_width}]
set vss_y1 [expr {$inner_y1 - $ring_margin - $ring_width}]
set vss_y2 [expr {$inner_y2 + $ring_margin + $ring_width}]
set vdd_x1 [expr {$vss_x1 - $ring_space - $ring_width}]
set vdd_x2 [expr {$vss_x2 + $ring_space + $ring_width}]
set vdd_y1 [expr {$vss_y1 - $ring_space - $ring_width}]
set vdd_y2 [expr {$vss_y2 + $ring_space + $ring_width}]
set edge_x1 [expr {$vdd_x1 - $pin_margin}]
set edge_x2 [expr {$vdd_x2 + $pin_margin}]
set edge_y1 [expr {$vdd_y1 - $pin_margin}]
set edge_y2 [expr {$vdd_y2 + $pin_margin}]

# RINGS
# the supply rings on metal 4 (the shared ring is a tap ring)
proc metal_ring {x1 y1 x2 y2 w} {
    rect metal4 $x1 $y1 $x2 [expr {$y1 + $w}]
    rect metal4 $x1 [expr {$y2 - $w}] $x2 $y2
    rect metal4 $x1 $y1 [expr {$x1 + $w}] $y2
    rect metal4 [expr {$x2 - $w}] $y1 $x2 $y2
}
metal_ring $vss_x1 $vss_y1 $vss_x2 $vss_y2 $ring_width
metal_ring $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2 $ring_width
set vss_left [expr {$vss_x1 + $ring_width / 2.0}]
set vss_right [expr {$vss_x2 - $ring_width / 2.0}]
set vdd_left [expr {$vdd_x1 + $ring_width / 2.0}]
set vdd_right [expr {$vdd_x2 - $ring_width / 2.0}]

# the VSS strap over the gap that holds REF's guards and cover, out to the left ring
wire metal4 $strap [expr {$ref_x + $guard_pitch + 0.26}] $shield_y $vss_left $shield_y

# SUPPLY STRAPS
# From each leaf's own VDD or VSS metal straight to its ring on metal 2 (under the other ring), then up.
proc strap_out {x y ring_x layer} {
    if {$layer eq "metal1"} {
        set step [expr {$ring_x < $x ? -3.0 : 3.0}]
        wire metal1 $::strap $x $y [expr {$x + $step}] $y
        set x [expr {$x + $step}]
        via via1 $x $y {*}$::cut
    }
    wire metal2 $::strap $x $y $ring_x $y
    stack $ring_x $y metal2 metal4
}
# core: its VDD line and its p-tap ring on the right
strap_out [expr {$dda_right - 2.2}] $vdd_y $vdd_right metal2
strap_out [expr {$dda_right - 2.3}] [ay xdda VSS] $vss_right metal1
# string, bias and comparator on the left
strap_out [expr {$fb_x1 + 2.3}] [ay xfb VSS] $vss_left metal1
strap_out [expr {$bias_x1 + 1.3}] [ay xbias VDD] $vdd_left metal1
strap_out [expr {$bias_x1 + 1.3}] [ay xbias VSS] $vss_left metal1
# the comparator's rails reach its right edge only: each goes down its right side on metal 3 and under it
# on metal 2 to the left ring, VSS to the inner ring just under the comparator, VDD to the outer one lower;
# VSS's line on metal 3 runs between VDD's and OUT's drop into INP
proc comparator_rail {net offset line_y ring_x} {
    global strap wire comp_x2
    lassign [at xcomp $net] x y
    set vx [expr {$comp_x2 + $offset}]
    wire metal1 $strap [expr {$x - 0.3}] $y $vx $y
    stack $vx $y metal1 metal3
    set vx [expr {$vx + 0.6}]
    wire metal3 $wire $vx $y $vx $line_y
    via via2 $vx $line_y {*}$::cut
    wire metal2 $strap $ring_x $line_y [expr {$vx + 0.26}] $line_y
    stack $ring_x $line_y metal2 metal4
}
comparator_rail VDD 1.0 $comp_vdd_y $vdd_left
set comp_vss_y [expr {$comp_y1 - 2.0}]
if {$comp_vss_y < $comp_vdd_y + 2.0} { fail "the comparator's VSS line meets its VDD line" }
comparator_rail VSS 1.9 $comp_vss_y $vss_left
# DAC: VDD at its lower left, VSS along its right edge
strap_out [ax xdac VDD] [ay xdac VDD] $vdd_left metal2
strap_out [expr {$dac_x2 - 0.5}] [expr {($dac_y1 + $dac_y2) / 2.0}] $vss_right metal1

# SIGNAL PINS
# bottom edge: OUT below the core's OUT spine, INP and INN from the core's right edge, alike
wire metal3 0.8 $out_x $edge_y1 $out_x [expr {$dda_bottom + 1.0}]
pin OUT metal3 $out_x [expr {$edge_y1 + 0.3}]
foreach net {INP INN} step {3.5 6.5} {
    lassign [at xdda $net] - y
    set x [expr {$dda_right + $step}]
    wire metal2 $wire [expr {$dda_right - 0.3}] $y [expr {$x + 0.26}] $y
    via via2 $x $y {*}$::cut
    wire metal3 $wire $x $edge_y1 $x $y
    pin $net metal3 $x [expr {$edge_y1 + 0.3}]
}
# left edge: the gain trim from the string, the code from the DAC, the comparator's clock and decision
# GT: out of the string's right edge into the gap, down on metal 4 across FB, then left on metal 2 along the
# string's lower edge
foreach net {GT0 GT1 GT2} k {0 1 2} {
    lassign [at xfb $net] - y
    set x [expr {$fb_x2 + (1 + $k) * $gt_pitch}]
    set x4 [expr {$x - 0.6}]
    set low [expr {$fb_y1 - 3.0 - $k}]
    wire metal2 $wire [expr {$fb_x2 - 0.3}] $y [expr {$x + 0.26}] $y
    stack $x $y metal2 metal4 -1
    wire metal4 $wire $x4 $y $x4 $low
    stack [expr {$x4 - 0.6}] $low metal2 metal4
    wire metal2 $wire $edge_x1 $low [expr {$x4 - 0.6}] $low
    pin $net metal2 [expr {$edge_x1 + 0.3}] $low
}
foreach net {EN D0 D1 D2 D3 D4 D5 D6} {
    lassign [at xdac $net] x y
    set vx [expr {$dac_x1 - 2.3}]
    wire metal1 0.3 $vx $y [expr {$x + 0.1}] $y
    via via1 $vx $y {*}$::cut
    wire metal2 $wire $edge_x1 $y $vx $y
    pin $net metal2 [expr {$edge_x1 + 0.3}] $y
}
# the bias's EN: out of its left edge on metal 2, then up on metal 3 beside MID's route, 1.2 um to its left,
# onto the DAC's EN line
lassign [at xbias EN] x y
set en_x [expr {$mid_side - 1.2}]
wire metal2 $wire [expr {$en_x - 0.26}] $y [expr {$x + 0.3}] $y
via via2 $en_x $y {*}$::cut
lassign [at xdac EN] - en_y
wire metal3 $wire $en_x $y $en_x $en_y
via via2 $en_x $en_y {*}$::cut
# CLK and Q: the comparator's own lines reach its left edge; straight on to the macro's edge
foreach net {CLK Q} port {CMP_CLK CMP_Q} {
    lassign [at xcomp $net] - y
    wire metal2 $wire $edge_x1 $y [expr {$comp_x1 + 0.3}] $y
    pin $port metal2 [expr {$edge_x1 + 0.3}] $y
}
# supplies: VDD's ring reaches the lower edge on metal 4, VSS's on metal 3 under it
set px 0.0
rect metal4 [expr {$px - 1.5}] $edge_y1 [expr {$px + 1.5}] [expr {$vdd_y1 + 0.5}]
pin VDD metal4 $px [expr {$edge_y1 + 0.3}]
set px [expr {$px + 6.0}]
stack $px [expr {$vss_y1 + $ring_width / 2.0}] metal3 metal4
rect metal3 [expr {$px - 0.5}] $edge_y1 [expr {$px + 0.5}] [expr {$vss_y1 + $ring_width / 2.0}]
pin VSS metal3 $px [expr {$edge_y1 + 0.3}]

# inner nets named for the extraction
pin FB metal2 [expr {$dda_left - 4.0}] $fb_y
pin REF metal3 $ref_x [expr {$ref_y + 10.0}]
pin VBP metal2 [expr {$dda_left - 1.0}] $vbp_y
pin MID metal4 $mid_x [expr {$mid_under - 3.0}]

# the macro's outline, with everything moved so that its lower left corner is the origin
box values [grid $edge_x1] [grid $edge_y1] [grid $edge_x2] [grid $edge_y2]
select area
move to 0 0
select clear
set width [expr {$edge_x2 - $edge_x1}]
set height [expr {$edge_y2 - $edge_y1}]
property FIXED_BBOX "0 0 [grid $width] [grid $height]"

# OUTPUT
select top cell
puts [format "size: %.2f x %.2f um" $width $height]
foreach inst {xdda xfb xbias xdac xcomp} {
    puts "$inst at [lmap v [extent $inst] o [list $edge_x1 $edge_y1 $edge_x1 $edge_y1] {format %.2f [expr {$v - $o}]}]"
}
# The GDS and LEF are written before the DRC check, which loads a CIF style of its own.
write_gds gg_analog $gds_file
file mkdir [file dirname $lef_file]
lef write $lef_file -hide
drc_report
finish
