gimgauge core: feedback-pair headroom of gg_dda alone, closed loop at gain 30

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS
* A PMOS diode like the bias block's mirror device on 1 uA, so each tail mirrors about 8 uA
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
ibias vbp 0 1u

* INPUTS
* the bridge's 0.15 V common mode through its 500 Ohm outputs
vbridge bridge 0 0.15
rinp bridge inp 500
rinn bridge inn 500
vref ref 0 20m

* FEEDBACK
* ideal divider at 1/30, about the string's 300 kOhm
rtop out fb 290k
rbottom fb 0 10k
cload out 0 20p

xdda vdd 0 inp inn fb ref out vbp gg_dda

.control
op
* A run that lacks a node keeps this value and prints no figure.
let vsd_fb_min_mv = -1e9
let vsd_fb_x = v(xdda.sf) - v(xdda.x)
let vsd_fb_y = v(xdda.sf) - v(xdda.y)
let vsd_fb_min_mv = 1000*(vsd_fb_x + vsd_fb_y - abs(vsd_fb_x - vsd_fb_y))/2
echo "vout_v = $&v(out)"
if vsd_fb_min_mv > -1e6
  echo "vsd_fb_min_mv = $&vsd_fb_min_mv"
end
.endc
.end
