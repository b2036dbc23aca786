amp core headroom test: a drain above the source reads negative
* bench core
* SF 0.45 V, X 0.5 V, Y 0.25 V
* expect vsd_fb_min_mv -50.0 0.5

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vsf SF VSS 0.45
vx X VSS 0.5
vy Y VSS 0.25
vout OUT VSS 0.6
.ends gg_dda
