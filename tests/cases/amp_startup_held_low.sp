amp startup figures test: the held case lowest
* bench startup
* The sink drops to 1 uA in the held case only, the last run.
* expect iref_ua 1.0 0.001
* expect iref_slow_ua 2.0 0.001
* miss the stub is a lone PMOS diode on an ideal sink, which the bench's copy of the bias's output branch does not fit: the copy's drain sits on its NMOS diode (0.433 V at tt) against the diode's 0.568 V, and with 0.134 V more source-drain voltage it reads 1.0025 uA of 1 uA, outside the case's 0.1 % (Design review, Revision 5, r5-3); amp_startup_two_branch has both branches of the real mirror and reads within 0.01 %
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
xp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
isink VBP VSS {2u - 1u*held}
rvn VN VSS 1meg
rrs RS VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* headroom nodes: tails 0.4 and 0.5 V, feedback pair 0.25 and 0.2 V
vss SS VSS 0.8
vsf SF VSS 0.7
vx X VSS 0.45
vy Y VSS 0.5
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB))
rfirst N0 N1 1meg
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
* with the bench's 20 pF, 5.3052 nF in all
csecond OUT VSS 5.2851648n
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS VDD VSS {1/60}
emid MID VSS VDD VSS 0.5
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp
