* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE, BALANCED
* Four 1 kOhm arms from vexc, each input through a source in series, so noise and gain are per volt
* of bridge differential.
vexcite exc 0 {vexc}
rinp_high exc inp_bridge 1k
rinp_low inp_bridge 0 1k
vsig_p inp inp_bridge dc 0 ac 0
rinn_high exc inn_bridge 1k
rinn_low inn_bridge 0 1k
vsig_n inn inn_bridge dc 0 ac 0

.include benches/static_pins.inc
.include benches/code_pins.inc

* REF FROM THE BENCH
* The DAC's Thevenin resistance at the code nearest the crossing replaces the 8 kOhm once measured.
vref ref_source 0 dc 20m
rref ref_source ref 8k

* AMPLIFIER
* Wired as in gg_analog, with REF from the bench and an injection source between the string's FB and the DDA's.
xbias vdd 0 vbp gg_bias
xdda vdd 0 inp inn fb_dda ref out vbp gg_dda
xfb vdd 0 out fb_string gt0 gt1 gt2 gg_fbstring
vinj fb_dda fb_string dc 0 ac 0
cload out 0 20p

* MID TAP AND COMPARATOR LOAD
* The DAC's own REF sees a gate, as in the macro, and the current probe reads its Thevenin.
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 ref_tap mid gg_dac
cgate ref_tap 0 50f
iprobe 0 ref_tap dc 0 ac 0
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
ccmp_q cmp_q 0 5f

* KLU breaks .noise.
.options sparse
