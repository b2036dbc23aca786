gimgauge drift: residual offset after a calibration at 27 C, the code held, read at 0 C and 70 C

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* Bench resistors with no temperature coefficient, so only the macro drifts.
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinp_low inp 0 {1k*(1 + arm_mismatch)}
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn 0 {1k*(1 - arm_mismatch)}

.include benches/static_pins.inc
.include benches/code_pins.inc

* AMPLIFIER
xdut vdd 0 en inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

.save v(out) v(vdd) v(xdut.mid)

.control
* CALIBRATION AT 27 C
option temp = 27
set trim_mid_node = xdut.mid
.include benches/trim_search.inc

if trim_ok = 1
  * THREE TEMPERATURES
  * The code stays where the search left it. Each op opens a plot of its own, so the outputs are kept in
  * the constants plot; one left unread stays below every window.
  setplot const
  let drift_temps = vector(3) * 0
  let drift_temps[0] = 27
  let drift_temps[1] = 0
  let drift_temps[2] = 70
  let drift_out = vector(3) * 0 - 1e3
  let drift_supply = vector(3) * 0 - 1
  let point = 0
  repeat 3
    let drift_temp = drift_temps[point]
    option temp = $&drift_temp
    op
    let const.drift_out[const.point] = v(out)
    let const.drift_supply[const.point] = v(vdd)
    setplot const
    destroy all
    let point = point + 1
  end
  option temp = 27
.include benches/drift_figures.inc
else
  echo "no calibrated code, no drift figure"
end
.endc
.end
