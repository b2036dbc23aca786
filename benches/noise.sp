gimgauge noise: input-referred noise of the closed loop, gain 30, code 64, tap 4

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* The input source sits in series with INP, so the input-referred noise is per volt of bridge differential.
vexcite exc 0 {vexc}
rinp_high exc inp_bridge 1k
rinp_low inp_bridge 0 1k
vsig inp inp_bridge dc 0 ac 1
rinn_high exc inn 1k
rinn_low inn 0 1k

.include benches/static_pins.inc

* AMPLIFIER
xdut vdd 0 inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

* KLU breaks .noise.
.options sparse

.control
* SPLIT AT 1 KHZ
noise v(out) vsig lin 1 1k 1k 1
* The spectra, not the integrals
setplot noise1
let gain = onoise_spectrum/inoise_spectrum

* input pairs
let p_pairs = onoise.m.xdut.xdda.xs1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xdda.xs2.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xdda.xf1.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xdda.xf2.msky130_fd_pr__pfet_01v8_lvt^2
* mirror loads
let p_loads = onoise.m.xdut.xdda.xlx.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xdda.xly.msky130_fd_pr__nfet_01v8_lvt^2
* tails
let p_tails = onoise.m.xdut.xdda.xts.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xdut.xdda.xtf.msky130_fd_pr__pfet_01v8_lvt^2
* output stage
let p_output = onoise.m.xdut.xdda.xo.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xdda.xpo.msky130_fd_pr__pfet_01v8_lvt^2
* flicker of pairs and loads, part of the two lines above
let p_flicker = onoise.m.xdut.xdda.xs1.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let p_flicker = p_flicker + onoise.m.xdut.xdda.xs2.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let p_flicker = p_flicker + onoise.m.xdut.xdda.xf1.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let p_flicker = p_flicker + onoise.m.xdut.xdda.xf2.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let p_flicker = p_flicker + onoise.m.xdut.xdda.xlx.msky130_fd_pr__nfet_01v8_lvt.1overf^2
let p_flicker = p_flicker + onoise.m.xdut.xdda.xly.msky130_fd_pr__nfet_01v8_lvt.1overf^2
* feedback string and switches
let p_string = 0
let p_string = p_string + onoise_r.xdut.xfb.xrt0.x0.rbody^2 + onoise_r.xdut.xfb.xrt0.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt1.x0.rbody^2 + onoise_r.xdut.xfb.xrt1.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt2.x0.rbody^2 + onoise_r.xdut.xfb.xrt2.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt3.x0.rbody^2 + onoise_r.xdut.xfb.xrt3.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt4.x0.rbody^2 + onoise_r.xdut.xfb.xrt4.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt5.x0.rbody^2 + onoise_r.xdut.xfb.xrt5.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt6.x0.rbody^2 + onoise_r.xdut.xfb.xrt6.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt7.x0.rbody^2 + onoise_r.xdut.xfb.xrt7.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt8.x0.rbody^2 + onoise_r.xdut.xfb.xrt8.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrt9.x0.rbody^2 + onoise_r.xdut.xfb.xrt9.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrb.x0.rbody^2 + onoise_r.xdut.xfb.xrb.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs0a.x0.rbody^2 + onoise_r.xdut.xfb.xrs0a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs0b.x0.rbody^2 + onoise_r.xdut.xfb.xrs0b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs1a.x0.rbody^2 + onoise_r.xdut.xfb.xrs1a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs1b.x0.rbody^2 + onoise_r.xdut.xfb.xrs1b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs2a.x0.rbody^2 + onoise_r.xdut.xfb.xrs2a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs2b.x0.rbody^2 + onoise_r.xdut.xfb.xrs2b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs3a.x0.rbody^2 + onoise_r.xdut.xfb.xrs3a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs3b.x0.rbody^2 + onoise_r.xdut.xfb.xrs3b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs4a.x0.rbody^2 + onoise_r.xdut.xfb.xrs4a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs4b.x0.rbody^2 + onoise_r.xdut.xfb.xrs4b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs5a.x0.rbody^2 + onoise_r.xdut.xfb.xrs5a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs5b.x0.rbody^2 + onoise_r.xdut.xfb.xrs5b.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs6a.x0.rbody^2 + onoise_r.xdut.xfb.xrs6a.x0.rhead^2
let p_string = p_string + onoise_r.xdut.xfb.xrs6b.x0.rbody^2 + onoise_r.xdut.xfb.xrs6b.x0.rhead^2
let p_string = p_string + onoise.m.xdut.xfb.xa0.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa1.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa2.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa3.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa4.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa5.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa6.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xa7.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xb0.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xb1.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xb2.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xb3.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xc0.msky130_fd_pr__nfet_01v8^2
let p_string = p_string + onoise.m.xdut.xfb.xc1.msky130_fd_pr__nfet_01v8^2
* bias
let p_bias = onoise_r.xdut.xbias.xr1.x0.rbody^2 + onoise_r.xdut.xbias.xr1.x0.rhead^2
let p_bias = p_bias + onoise_r.xdut.xbias.xr2.x0.rbody^2 + onoise_r.xdut.xbias.xr2.x0.rhead^2
let p_bias = p_bias + onoise.m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2a.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2b.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2c.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2d.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2e.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2f.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2g.msky130_fd_pr__nfet_01v8_lvt^2
let p_bias = p_bias + onoise.m.xdut.xbias.xn2h.msky130_fd_pr__nfet_01v8_lvt^2
* bridge
let p_bridge = onoise_rinp_high^2 + onoise_rinp_low^2 + onoise_rinn_high^2 + onoise_rinn_low^2
* DAC, comparator and start-up, the remainder
let p_total = onoise_spectrum^2
let p_dac = p_total - p_pairs - p_loads - p_tails - p_output - p_string - p_bias - p_bridge

* nV/rtHz at the input
let n_pairs = 1e9*sqrt(p_pairs)/gain
let n_loads = 1e9*sqrt(p_loads)/gain
let n_flicker = 1e9*sqrt(p_flicker)/gain
let n_tails = 1e9*sqrt(p_tails)/gain
let n_output = 1e9*sqrt(p_output)/gain
let n_string = 1e9*sqrt(p_string)/gain
let n_bias = 1e9*sqrt(p_bias)/gain
let n_bridge = 1e9*sqrt(p_bridge)/gain
let n_dac = 1e9*sqrt(abs(p_dac))/gain
let vn_1k_nv = 1e9*inoise_spectrum
echo "noise at 1 kHz by group, nV/rtHz at the input"
echo "  input pairs $&n_pairs"
echo "  mirror loads $&n_loads"
echo "  (flicker of pairs and loads $&n_flicker)"
echo "  tails $&n_tails"
echo "  output stage $&n_output"
echo "  feedback string and switches $&n_string"
echo "  bias $&n_bias"
echo "  bridge $&n_bridge"
echo "  DAC, comparator and start-up $&n_dac"
echo "  closed-loop gain $&gain"

* The poly resistors must be noisy, or the string's share is silently lost.
if n_string > 1
  echo "vn_1k_nv = $&vn_1k_nv"
else
  echo "feedback string shows no noise"
end

* INTEGRATED, 1 HZ TO 2 KHZ
noise v(out) vsig dec 20 1 2k
* The integrated plot is the current one after noise.
if inoise_total > 0
  let vn_int_uv = 1e6*inoise_total
  echo "vn_int_uv = $&vn_int_uv"
end
.endc
.end
