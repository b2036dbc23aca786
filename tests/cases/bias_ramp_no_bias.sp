bias_ramp figures test: no bias at all
* bench bias_ramp
* The bias is missing, so the deck must fail.
* expect fail iref_ua

.subckt gg_unused A
r1 A 0 1k
.ends gg_unused
