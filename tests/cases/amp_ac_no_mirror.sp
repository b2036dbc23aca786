amp ac figures test: no mirror nodes
* bench ac
* The DDA has no X or Y, so headroom and Y - X must fail while the code and the loop still print.
* expect fail y_minus_x_mv
* expect fail vsd_fb_min_mv
* expect fail vsd_tail_min_mv
* expect fail vsd_fb_zero_mv
* expect code 127 0.1
* expect gain_1k 29.654 0.05
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vss SS VSS 0.8
vsf SF VSS 0.7
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB))
rfirst N0 N1 1meg
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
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
