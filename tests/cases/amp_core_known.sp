amp core headroom test: Y nearer the feedback pair's source than X
* bench core
* SF 0.45 V, X 0.25 V, Y 0.28 V: the smaller drop is SF - Y
* expect vsd_fb_min_mv 170.0 0.5
* expect vout_v 0.6 0.001

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vsf SF VSS 0.45
vx X VSS 0.25
vy Y VSS 0.28
vout OUT VSS 0.6
.ends gg_dda
