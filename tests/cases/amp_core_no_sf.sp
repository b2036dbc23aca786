amp core headroom test: a core without the feedback pair's source node gives no figure
* bench core
* expect fail vsd_fb_min_mv

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vsource SOURCE VSS 0.45
vx X VSS 0.25
vy Y VSS 0.28
vout OUT VSS 0.6
.ends gg_dda
