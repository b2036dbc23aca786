amp core headroom test: X nearer the feedback pair's source than Y
* bench core
* SF 0.45 V, X 0.28 V, Y 0.25 V: the smaller drop is SF - X
* expect vsd_fb_min_mv 170.0 0.5

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vsf SF VSS 0.45
vx X VSS 0.28
vy Y VSS 0.25
vout OUT VSS 0.6
.ends gg_dda
