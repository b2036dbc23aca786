* COMPARATOR NOISE, AN ESTIMATE
* ngspice's devices are silent in transient, so the noise of a decision is estimated from one
* transient with no input. The pair integrates onto its drains for t_int, from CLK's edge until DP has
* fallen to half the supply. Its channel noise in weak inversion, 2 q I_D a device, referred to the input
* by gm and taken over the integrator's noise bandwidth 1/(2 t_int), gives
*   vn^2 = 2 (2 q I_D / gm^2) / (2 t_int) = 2 q I_D / (gm^2 t_int),
* with I_D and gm of one input device at the end of the integration. The latch's own noise is left out.
* gg_comp is its drawn cell's extraction here, whose devices are renumbered: I_D and gm are read from the
* bench's own copy of an input device, held at the voltages of INP, TAIL and DP at that moment.

* SUPPLY
vsup vdd 0 {vdd}

* MID TAP, DAC AT CODE 64
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 {vdd}
* EN held high through 1 kOhm
ren en vdd 1k
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref inn gg_dac
* the drawn core's extracted REF capacitance: the DDA's V-- gate and its route
cref ref 0 4.4p

* AMPLIFIER OUTPUT
* OUT's 5 kOhm into 20 pF, at MID's level
vcm cm 0 {vdd * (0.5 + 1 / 320)}
vdiff src cm 0
rout src inp 5k
cload inp 0 20p

* CLOCK, ONE RISING EDGE AT 200 NS
vclk ck0 0 pulse(0 {vdd} 200n 10n 10n 15.25u 30.52u)
rclk ck0 cka 1k
xbuf cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdut vdd 0 clk inp inn q gg_comp
cq q 0 5f

* PAIR READ
* A 16/2 NMOS as xmip, apart from the comparator, at ground through the transient. Its gate, source and
* drain are then set to INP, TAIL and DP at the end of the integration, and one operating point gives
* its I_D and gm there. Its name is the bench's, so the reading survives the extraction.
vrg rg 0 0
vrs rs 0 0
vrd rd 0 0
xmrep rd rg rs 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
setplot const
let t_int = -1
let drain_current = -1
let pair_gm = -1
let gate_v = 0
let source_v = 0
let drain_v = 0

save v(vdd) v(clk) v(inp) v(xdut.dp) v(xdut.tail) @m.xmrep.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmrep.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 0.5n 600n
let half = v(vdd)[0] / 2
let found_edge = -1
let found_half = -1
let found_gate = -1e3
let found_source = -1e3
let found_drain = -1e3
meas tran found_edge when v(clk)=$&half rise=1
meas tran found_half when v(xdut.dp)=$&half fall=1
if found_edge > 0
  if found_half > found_edge
    meas tran found_gate find v(inp) at=$&found_half
    meas tran found_source find v(xdut.tail) at=$&found_half
    meas tran found_drain find v(xdut.dp) at=$&found_half
    if found_gate > -1
      if found_source > -1
        if found_drain > -1
          let const.t_int = found_half - found_edge
          let const.gate_v = found_gate
          let const.source_v = found_source
          let const.drain_v = found_drain
        end
      end
    end
  end
end
setplot const
destroy all

* OPERATING POINT OF THE COPY
if t_int > 0
  alter vrg dc = $&gate_v
  alter vrs dc = $&source_v
  alter vrd dc = $&drain_v
  op
  let const.drain_current = @m.xmrep.msky130_fd_pr__nfet_01v8_lvt[id]
  let const.pair_gm = @m.xmrep.msky130_fd_pr__nfet_01v8_lvt[gm]
  setplot const
  destroy all
end

if t_int > 0
  if drain_current > 0
    if pair_gm > 0
      let t_int_ns = 1e9 * t_int
      let drain_current_ua = 1e6 * drain_current
      let pair_gm_us = 1e6 * pair_gm
      let cmp_vn_mv = 1e3 * sqrt(2 * 1.602177e-19 * drain_current / (pair_gm * pair_gm * t_int))
      echo "t_int_ns = $&t_int_ns"
      echo "drain_current_ua = $&drain_current_ua"
      echo "pair_gm_us = $&pair_gm_us"
      echo "cmp_vn_mv = $&cmp_vn_mv"
    else
      echo "comparator noise: no transconductance read"
    end
  else
    echo "comparator noise: no drain current read"
  end
else
  echo "comparator noise: no integration time read"
end
.endc
