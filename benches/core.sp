gg_dda's own bench: headroom of the extracted core with the real bias, string and DAC, at the calibrated code

* The leaves are wired as in gg_analog, each from its C-only extraction. The trim search of the
* calibration sets the code, and the headroom is read with no input and with +-9 mV of DC input, as in
* the macro's ac bench.

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* Four 1 kOhm arms from vexc put 0.15 V on both inputs through 500 Ohm; the DC strain rides on the
* lower arms, half on each.
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinp_low inp inp_foot {1k*(1 + arm_mismatch)}
vsig_p inp_foot 0 dc 0
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn inn_foot {1k*(1 - arm_mismatch)}
vsig_n inn_foot 0 dc 0

.include benches/static_pins.inc
.include benches/code_pins.inc

* AMPLIFIER
xbias vdd 0 en vbp gg_bias
xdda vdd 0 inp inn fb ref out vbp gg_dda
xfb vdd 0 out fb gt0 gt1 gt2 gg_fbstring
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref mid gg_dac
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
cload out 0 20p

.save v(out) v(inp) v(inn) v(fb) v(mid) v(xdda.ss) v(xdda.sf) v(xdda.x) v(xdda.y) v(vdd)

.control
set trim_mid_node = mid
.include benches/trim_search.inc

if trim_ok = 1
.include benches/headroom.inc
else
  echo "no calibrated code, no headroom figure"
end
.endc
.end
