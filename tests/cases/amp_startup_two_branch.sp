amp startup figures test: a stub with both branches of the real mirror on an ideal 1 uA sink
* bench startup
* The bench's copy of the output branch (xpref into xnref) sits at xp2's own gate, source and drain
* voltages, so it reads xp2's current within 0.01 %: 1.00247 uA, as xp2 itself carries in a hand run of this stub's two branches alone (op at 1.2 V, tt).
* expect iref_ua 1.00247 0.0001
* expect iref_slow_ua 1.00247 0.0001
* expect iref_fast_ua 1.00247 0.0001
* expect iref_held_ua 1.00247 0.0001
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
* both branches of the real mirror: xp1 on the sink, xp2 into the 10/1 NMOS diode xn1 as in gg_bias
xp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
isink VBP VSS 1u
xp2 VN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
