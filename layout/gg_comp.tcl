# UNITS
# kind: device w l nf. The pair's 16/2 devices are two units each, 2 x 4 um fingers at l 2.
array set kinds {
    tail     {sky130_fd_pr__nfet_01v8 1 8 1}
    pair     {sky130_fd_pr__nfet_01v8_lvt 4 2 2}
    latch_n  {sky130_fd_pr__nfet_01v8_lvt 2 1 2}
    latch_p  {sky130_fd_pr__pfet_01v8_lvt 2 2 2}
    reset    {sky130_fd_pr__pfet_01v8_lvt 0.5 1 2}
    inv_n    {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
    nand_n   {sky130_fd_pr__nfet_01v8 0.84 0.15 1}
    logic_p  {sky130_fd_pr__pfet_01v8 0.84 0.15 1}
}

# NETS
# device: kind source drain gate. A unit of nf 2 has its source at both ends.
array set devices {
    MT    {tail VSS TAIL CLK}
    MIP   {pair TAIL DP INP}     MIN   {pair TAIL DN INN}     DN    {pair VSS VSS VSS}
    MNP   {latch_n DP XP XN}     MNN   {latch_n DN XN XP}
    MPP   {latch_p VDD XP XN}    MPN   {latch_p VDD XN XP}
    RDP   {reset VDD DP CLK}     RXP   {reset VDD XP CLK}
    RXN   {reset VDD XN CLK}     RDN   {reset VDD DN CLK}
    BP1N  {inv_n VSS XPB XP}     BP2N  {inv_n VSS SN XPB}
    BN1N  {inv_n VSS XNB XN}     BN2N  {inv_n VSS RN XNB}
    QA    {nand_n SQ Q SN}       QB    {nand_n VSS SQ QB}
    QBA   {nand_n SQB QB RN}     QBB   {nand_n VSS SQB Q}
    BP1P  {logic_p VDD XPB XP}   BP2P  {logic_p VDD SN XPB}
    BN1P  {logic_p VDD XNB XN}   BN2P  {logic_p VDD RN XNB}
    QPA   {logic_p VDD Q SN}     QPB   {logic_p VDD Q QB}
    QBPA  {logic_p VDD QB RN}    QBPB  {logic_p VDD QB Q}
}

# ROWS
# Bottom to top, each centred on the axis x = 0. The pair is cross-coupled over two rows with a
# dummy at each end; latch and reset are mirror images about the axis; the buffers and the SR
# latch take the outer rows, the P side on the left and the N side on the right.
set rows {
    logic_n  {BP1N BP2N QA QB QBB QBA BN2N BN1N}
    tail     {MT}
    pair_a   {DN MIP MIN DN}
    pair_b   {DN MIN MIP DN}
    latch_n  {MNP MNN}
    latch_p  {MPP MPN}
    reset    {RDP RXP RXN RDN}
    logic_p  {BP1P BP2P QPA QPB QBPB QBPA BN2P BN1P}
}
set nmos_rows {logic_n tail pair_a pair_b latch_n}

# CHANNELS
# Bottom to top, one metal 2 track a slot: the stripes of the row below, the gates of the row above.
set channels {
    below_logic_n   {{XP XN} {XPB XNB} {SN RN} {QB Q}}
    logic_n_tail    {VSS {XPB XNB} {SN RN} Q QB {SQ SQB} CLK}
    tail_pair_a     {VSS TAIL {INP INN}}
    pair_a_pair_b   {VSS TAIL DP DN INP INN}
    pair_b_latch_n  {VSS TAIL DP DN XN XP}
    above_latch_n   {{DP DN} {XP XN}}
    below_latch_p   {XN XP}
    latch_p_reset   {VDD {XP XN} CLK}
    reset_logic_p   {VDD {DP DN} {XP XN} {XPB XNB} {SN RN} {QB Q}}
    above_logic_p   {VDD {XPB XNB} {SN RN} Q QB}
}

# SPINES
# Metal 3, joining a net's tracks; mirrored pairs at mirrored x, counted in pitches out from the
# rows (the inner ones from the axis). CLK has one on each side, so that it couples alike to both
# halves. Ports are labelled on theirs.
set spines {
    INP -1 INN 1  DP -2 DN 2  XP -3 XN 3  XPB -4 XNB 4  SN -5 RN 5  CLK {-6 6}
    TAIL 0  Q 1  QB -1
}
set inner_spines {TAIL Q QB}
# a substrate tap stripe across the pair keeps every NMOS within 15 um of a tap (LU.2)
set tap_channels {pair_a_pair_b}
set ports {VDD VSS CLK INP INN Q}
set labels {TAIL DP DN XP XN}
# EDGE PINS
# A signal port leaves on its metal 2 track for the cell's edge: INP and INN from their
# first gate track, mirror images; CLK across the whole cell, so both sides load it alike.
set edge_pins {{tail_pair_a INP} left {tail_pair_a INN} right {logic_n_tail CLK} both {logic_n_tail Q} right}
set gds_file build/layout/gg_comp.gds

# DRAWING
set block gg_comp
set here [file dirname [file normalize [info script]]]
source [file join $here primitives.tcl]
source [file join $here rows.tcl]
row_units
load gg_comp
box values 0 0 0 0
draw_rows [expr {$nmos_bottom + 1.0}]
route_rows

# OUTPUT
write_gds gg_comp $gds_file
drc_report
finish
