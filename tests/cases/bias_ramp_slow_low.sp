bias_ramp figures test: the slow ramp lowest
* bench bias_ramp
* The sink is 1 uA on the slow ramp only, the first run; the copy then reads xp2's 1.00247 uA.
* expect iref_ua 1.00247 0.0001
* expect iref_slow_ua 1.00247 0.0001
* expect iref_held_ua 2.0 0.02

.subckt gg_bias VDD VSS EN VBP
* both branches of the real mirror: xp1 on the sink, xp2 into the 10/1 NMOS diode xn1 as in gg_bias
xp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
isink VBP VSS {2u - 1u*(t_ramp > 0.5m)*(1 - held)}
xp2 VN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rrs RS VSS 1meg
.ends gg_bias
