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

* REF FROM THE BENCH (AN EXCEPTION TO THE RULE OF NO STAND-INS BETWEEN BLOCKS, FOR A REASON)
* The model's offset is REF*, the REF at which OUT crosses MID, a continuous voltage that no code of the
* DAC gives (one step is 0.25 mV at REF, 7.5 mV at OUT), so offset.inc sweeps REF from this source. The
* real DAC is in the deck beside it (xdac below), and its REF's Thevenin resistance at the code nearest
* REF* is measured there and set into rref before the loop, the gain and the noise are read
* (parameters.inc); the 8 kOhm is only its start. REF is a gate, so rref carries no DC and REF* does not
* depend on it.
vref ref_source 0 dc 20m
rref ref_source ref 8k

* AMPLIFIER
* Wired as in gg_analog, with REF from the bench and an injection source between the string's FB and the DDA's.
xbias vdd 0 en vbp gg_bias
xdda vdd 0 inp inn fb_dda ref out vbp gg_dda
xfb vdd 0 out fb_string gt0 gt1 gt2 gg_fbstring
vinj fb_dda fb_string dc 0 ac 0
cload out 0 20p

* MID TAP AND COMPARATOR LOAD
* The DAC's own REF carries the drawn core's extracted REF capacitance (the DDA's V-- gate and its route),
* as in the DAC's and the comparator's benches, and the current probe reads its Thevenin.
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref_tap mid gg_dac
cref_tap ref_tap 0 4.4p
iprobe 0 ref_tap dc 0 ac 0
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
ccmp_q cmp_q 0 5f

* KLU breaks .noise.
.options sparse
