gimgauge taps: closed-loop gain at 1 kHz on every gain-trim tap, at the code calibrated on tap 4

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* The differential test signal rides on the lower arms, half on each.
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinp_low inp inp_foot {1k*(1 + arm_mismatch)}
vsig_p inp_foot 0 dc 0 ac 0
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn inn_foot {1k*(1 - arm_mismatch)}
vsig_n inn_foot 0 dc 0 ac 0

* GAIN-TRIM PINS
* Each through 1 kOhm from a source that the tap loop alters; tap 4 (GT = 100) for the search.
vgt0 gt0_source 0 0
vgt1 gt1_source 0 0
vgt2 gt2_source 0 {vdd}
rgt0 gt0_source gt0 1k
rgt1 gt1_source gt1 1k
rgt2 gt2_source gt2 1k
rclk cmp_clk 0 1k
ren en vdd 1k
.include benches/code_pins.inc

* AMPLIFIER
xdut vdd 0 en inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

.save v(out) v(inp) v(inn) v(vdd) v(xdut.mid)

.control
set trim_mid_node = xdut.mid
.include benches/trim_search.inc

if trim_ok = 1
  * EVERY TAP
  * The code stays where the search on tap 4 left it. Each ac opens a plot of its own, so the gains are
  * kept in the constants plot; a tap left unread stays at zero.
  setplot const
  let tap_gain = vector(8) * 0
  let tap = 0
  repeat 8
    let tap_rest = tap
    foreach tap_bit 0 1 2
      let tap_level = trim_supply * (tap_rest - 2 * floor(tap_rest / 2))
      alter vgt$tap_bit dc = $&tap_level
      let tap_rest = floor(tap_rest / 2)
    end
    alter @vsig_p[acmag] = 0.5
    alter @vsig_n[acmag] = -0.5
    ac lin 1 1k 1k
    let const.tap_gain[const.tap] = mag(v(out)/(v(inp) - v(inn)))
    setplot const
    destroy all
    let tap = tap + 1
  end
.include benches/tap_figures.inc
else
  echo "no calibrated code, no tap figure"
end
.endc
.end
