amp ac figures test: Thevenin of a resistive string behind a leaky gate
* bench ac
* The string is 290 kOhm over 10 kOhm, 9.6667 kOhm seen from FB; the DDA's FB input leaks 100 kOhm to
* ground, which the figure must leave out (8.8146 kOhm with it).
* expect fb_thevenin_kohm 9.6667 0.01
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vss SS VSS 0.8
vsf SF VSS 0.7
vx X VSS 0.45
vy Y VSS 0.5
rgate FB VSS 100k
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB))
rfirst N0 N1 1meg
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
csecond OUT VSS 5.2851648n
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
rtop OUT FB 290k
rbottom FB VSS 10k
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS VDD VSS {1/60}
emid MID VSS VDD VSS 0.5
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp
