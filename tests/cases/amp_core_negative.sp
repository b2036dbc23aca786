amp core headroom test: a drain above the source reads negative
* bench core
* SF 0.45 V, X 0.5 V, Y 0.25 V
* expect vsd_fb_min_mv -50.0 0.5

* OUT is held at 0.6 V, below the stub DAC's MID at VDD/2, so the trim search ends at code 0.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* the sense tail's source, which the bench reads too
vss SS VSS 0.8
vsf SF VSS 0.45
vx X VSS 0.5
vy Y VSS 0.25
vout OUT VSS 0.6
.ends gg_dda

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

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
