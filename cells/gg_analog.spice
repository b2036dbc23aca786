* gimgauge analog top: the five leaf blocks wired
.subckt gg_analog VDD VSS EN INP INN OUT GT0 GT1 GT2 D0 D1 D2 D3 D4 D5 D6 CMP_CLK CMP_Q
xbias VDD VSS EN VBP gg_bias
xdda VDD VSS INP INN FB REF OUT VBP gg_dda
xfb VDD VSS OUT FB GT0 GT1 GT2 gg_fbstring
xdac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID gg_dac
xcomp VDD VSS CMP_CLK OUT MID CMP_Q gg_comp
.ends gg_analog
