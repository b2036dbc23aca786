gimgauge noise: input-referred noise of the closed loop at the calibrated code, gain 30, tap 4

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* The input source sits in series with INP, so the input-referred noise is per volt of bridge differential.
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_high exc inp_bridge {1k*(1 - arm_mismatch)}
rinp_low inp_bridge 0 {1k*(1 + arm_mismatch)}
vsig inp inp_bridge dc 0 ac 1
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn 0 {1k*(1 - arm_mismatch)}

.include benches/static_pins.inc
.include benches/code_pins.inc

* AMPLIFIER
xdut vdd 0 en inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

* KLU breaks .noise.
.options sparse

.control
set trim_mid_node = xdut.mid
.include benches/trim_search.inc

if trim_ok = 1
  * SPOT NOISE AT 1 KHZ
  setplot const
  let vn_1k_nv = -1
  noise v(out) vsig lin 1 1k 1k 1
  setplot noise1
  let const.vn_1k_nv = 1e9*inoise_spectrum

  * STRING RESISTORS
  * The poly resistors must be noisy, or the string's share is silently lost. The script finds them
  * under the string's instance, in its schematic or its extraction alike, so no DDA device is named here.
  set filetype = ascii
  write noise_1k.raw
  setplot const
  set string_share = ( `tclsh $ROOT/scripts/noise_split.tcl string noise_1k.raw` )
  let string_nv = $string_share
  let string_ok = 0
  if string_nv > 1
    let string_ok = 1
  else
    echo "feedback string's resistors show no noise, no noise figure"
  end

  * SPLIT
  * For the log only, and only by the names that this netlist has
  shell tclsh $ROOT/scripts/noise_split.tcl groups noise_1k.raw

  if string_ok = 1
    if vn_1k_nv > 0
      echo "vn_1k_nv = $&vn_1k_nv"
    end
  end

  * INTEGRATED, 1 HZ TO 2 KHZ
  noise v(out) vsig dec 20 1 2k
  * The integrated plot is the current one after noise.
  if const.string_ok = 1
    if inoise_total > 0
      let vn_int_uv = 1e6*inoise_total
      echo "vn_int_uv = $&vn_int_uv"
    end
  end

  * CURVE FOR THE DATASHEET
  * The spectrum is the plot made just before the integrated one. Columns: frequency, V/rtHz at the input.
  setplot previous
  set wr_singlescale
  unset wr_vecnames
  wrdata noise.dat inoise_spectrum
else
  echo "no calibrated code, no noise figure"
end
.endc
.end
