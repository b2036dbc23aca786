# UNITS
# kind: device w l nf. The pair's 10/1 devices are 2 x 5 um fingers, the mirror's 12.5/8 devices
# two units each; the power-down devices one unit each.
array set kinds {
    pair     {sky130_fd_pr__nfet_01v8_lvt 5 1 2}
    mirror   {sky130_fd_pr__pfet_01v8_lvt 6.25 8 1}
    keeper   {sky130_fd_pr__nfet_01v8_lvt 2 1 2}
    starter  {sky130_fd_pr__nfet_01v8 1 1 1}
    leaker   {sky130_fd_pr__pfet_01v8_lvt 0.42 20 1}
    nswitch  {sky130_fd_pr__nfet_01v8 0.42 1 1}
    pswitch  {sky130_fd_pr__pfet_01v8 0.84 1 1}
}

# NETS
# device: kind source drain gate. A unit of nf 2 has its source at both ends.
array set devices {
    N1    {pair VSS VN VN}       N2    {pair RS VBP VN}       DN    {pair VSS VSS VSS}
    P1    {mirror VDD VBP VBP}   P2    {mirror VDD VN VBP}
    XK    {keeper VSS S VN}      XS    {starter VSS VBP S}
    LK1   {leaker L1 S VN}       LK2   {leaker L2 L1 VN}
    LK3   {leaker L3 L2 VN}      LK4   {leaker L4 L3 VN}
    CUT   {pswitch VDD L4 ENB}   OFF   {pswitch VDD VBP EN}
    HS    {nswitch VSS S ENB}    HN    {nswitch VSS VN ENB}
    ENP   {pswitch VDD ENB EN}   ENN   {nswitch VSS ENB EN}
}

# ROWS
# Bottom to top, each centred on the axis x = 0, above the degeneration resistor. The 1 : 8 pair is
# one row with the 1 in the middle of the 8 (xn2a..h around xn1) and a dummy at each end; the
# mirror's units are interdigitated, 1 2 2 1; the start-up devices take rows of their own, the
# power-down devices beside them (the cut in series with the leakers at their VDD end), the inverter
# that makes ENB at the rows' left ends.
set rows {
    pair     {DN N2 N2 N2 N2 N1 N2 N2 N2 N2 DN}
    start    {ENN HN XK XS HS}
    mirror   {P1 P2 P2 P1}
    leak     {ENP OFF CUT LK4 LK3 LK2 LK1}
}
set nmos_rows {pair start}

# CHANNELS
# Bottom to top, one metal 2 track a slot: the stripes of the row below, the gates of the row above.
set channels {
    below_pair      {RS VN VSS}
    pair_start      {VSS RS VBP VN S ENB EN}
    above_start     {VSS S VBP VN ENB}
    below_mirror    {VBP}
    mirror_leak     {VDD VBP VN ENB EN}
    above_leak      {VDD {L1 L2 L3 L4} S VBP ENB}
}

# SPINES
# Metal 3, joining a net's tracks, counted in pitches out from the rows.
set spines {VN -1 S -2 EN -3 VBP 1 RS 2 ENB 3}
set inner_spines {}
set tap_channels {}
set ports {VDD VSS EN VBP}
set labels {VN RS S ENB}
# EDGE PINS
# A signal port leaves on its metal 2 track for the cell's edge.
set edge_pins {{below_mirror VBP} right {mirror_leak EN} left}

# DEGENERATION
# The two 80 um units lie side by side under the pair, RM joined at their right ends: RS leaves the
# upper unit's left end, the lower unit's left end drops to the ring (VSS). A unit lies along x once
# turned; its end contacts' metal 1 spans 0.03 to 2.135 um from either end, 0.05 um in from its sides.
set resistor_l 80
set resistor_gap 3.0
set resistor_margin 1.5
set pad_in 0.03
set pad_out 2.135
set pad_side 0.05
set gds_file build/layout/gg_bias.gds

# DRAWING
set block gg_bias
set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]
source [file join $here rows.tcl]
row_units
lassign [generate resistor sky130_fd_pr__res_high_po_0p69 l $resistor_l guard 0] resistor_w resistor_length
load gg_bias
box values 0 0 0 0
set resistor_x [expr {-$resistor_length / 2.0}]
set resistor_y [list [expr {$nmos_bottom + $resistor_margin}] [expr {$nmos_bottom + $resistor_margin + $resistor_w + $resistor_gap}]]
draw_rows [expr {[lindex $resistor_y 1] + $resistor_w}]

# RESISTOR
foreach y $resistor_y { place resistor $resistor_x $y 90 }
lassign $resistor_y lower upper
set right [expr {$resistor_x + $resistor_length}]
rect metal1 [expr {$right - $pad_out}] [expr {$lower + $pad_side}] [expr {$right - $pad_in}] [expr {$upper + $resistor_w - $pad_side}]
rect metal1 [expr {$resistor_x + $pad_in}] [expr {$nmos_bottom - $ring_band / 2.0}] [expr {$resistor_x + $pad_out}] [expr {$lower + $resistor_w - $pad_side}]
stub below_pair RS [expr {$resistor_x + ($pad_in + $pad_out) / 2.0}] [expr {$upper + $resistor_w / 2.0}]
route_rows

# OUTPUT
# The GDS is written before the DRC report, whose style drops the resistor's RPM implant.
write_gds gg_bias $gds_file
drc_report
finish
