amp ac figures test: headroom smallest at +9 mV
* bench ac
* The mirror rises 10 mV per mV of input, so the feedback pair has least Vsd at +9 mV; the sense tail
* falls 20 mV per mV, so it has least at -9 mV. Y sits 2 mV below X.
* expect vsd_fb_zero_mv 250 0.1
* expect vsd_fb_plus_mv 160 0.1
* expect vsd_fb_minus_mv 340 0.1
* expect vsd_fb_min_mv 160 0.1
* expect vsd_tail_zero_mv 500 0.1
* expect vsd_tail_plus_mv 500 0.1
* expect vsd_tail_minus_mv 420 0.1
* expect vsd_tail_min_mv 420 0.1
* expect y_minus_x_mv -2 0.01
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bss SS VSS v = 0.6 - 20*(v(INP) - v(INN))
vsf SF VSS 0.7
bx X VSS v = 0.45 + 10*(v(INP) - v(INN))
by Y VSS v = 0.448 + 10*(v(INP) - v(INN))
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
