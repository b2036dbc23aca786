amp ac figures test: the smallest Vsd found whichever node is lower
* bench ac
* The two-pole loop again, with the tails and the feedback pair's drains swapped.
* expect vsd_fb_min_mv 200 0.1
* expect vsd_tail_min_mv 400 0.1
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* headroom nodes: tails 0.5 and 0.4 V, feedback pair 0.2 and 0.25 V
vss SS VSS 0.7
vsf SF VSS 0.8
vx X VSS 0.6
vy Y VSS 0.55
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
