gimgauge psrr: supply rejection of the trimmed output against VDD/2 at the calibrated code, tap 4, 20 pF

* SUPPLY
* The tone rides on the supply source alone.
vsupply vdd 0 dc {vdd} ac 0

* BRIDGE
* Excited by its own source, so the supply's tone reaches the inputs only through the macro.
* The differential test signal rides on the lower arms, half on each.
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinp_low inp inp_foot {1k*(1 + arm_mismatch)}
vsig_p inp_foot 0 dc 0 ac 0
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn inn_foot {1k*(1 - arm_mismatch)}
vsig_n inn_foot 0 dc 0 ac 0

.include benches/static_pins.inc
.include benches/code_pins.inc

* CODE BUFFERS
* The kit's buffers on VDD drive the D pins as the logic's do, so a high pin carries the tone.
xbuf6 d6 0 0 vdd vdd d6_pin sky130_fd_sc_hd__buf_2
xbuf5 d5 0 0 vdd vdd d5_pin sky130_fd_sc_hd__buf_2
xbuf4 d4 0 0 vdd vdd d4_pin sky130_fd_sc_hd__buf_2
xbuf3 d3 0 0 vdd vdd d3_pin sky130_fd_sc_hd__buf_2
xbuf2 d2 0 0 vdd vdd d2_pin sky130_fd_sc_hd__buf_2
xbuf1 d1 0 0 vdd vdd d1_pin sky130_fd_sc_hd__buf_2
xbuf0 d0 0 0 vdd vdd d0_pin sky130_fd_sc_hd__buf_2

* AMPLIFIER
* The leaves wired as in gg_analog
xbias vdd 0 en vbp gg_bias
xdda vdd 0 inp inn fb ref out vbp gg_dda
xfb vdd 0 out fb gt0 gt1 gt2 gg_fbstring
xdac vdd 0 en d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin ref mid gg_dac
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
cload out 0 20p

.save v(out) v(inp) v(inn) v(vdd) v(mid)

.control
set trim_mid_node = mid
.include benches/trim_search.inc

if trim_ok = 1
  * TWO RUNS A FREQUENCY
  * The supply's tone with the inputs quiet, then a differential input with the supply quiet. Each ac opens
  * a plot of its own, so the magnitudes are kept in the constants plot; one left unread stays at zero.
  setplot const
  let supply_tone = vector(3) * 0
  let output_error = vector(3) * 0
  let gain_dm = vector(3) * 0
  let point = 0
  foreach frequency 50 1k 100k
    alter @vsig_p[acmag] = 0
    alter @vsig_n[acmag] = 0
    alter @vsupply[acmag] = 1
    ac lin 1 $frequency $frequency
    let const.supply_tone[const.point] = mag(v(vdd))
    let const.output_error[const.point] = mag(v(out) - v(vdd)/2)
    setplot const
    destroy all

    alter @vsupply[acmag] = 0
    alter @vsig_p[acmag] = 0.5
    alter @vsig_n[acmag] = -0.5
    ac lin 1 $frequency $frequency
    let const.gain_dm[const.point] = mag(v(out)/(v(inp) - v(inn)))
    setplot const
    destroy all
    let point = point + 1
  end
  alter @vsig_p[acmag] = 0
  alter @vsig_n[acmag] = 0

  * FIGURES
  * PSRR = |supply tone| / |(OUT - VDD/2) / gain|, the error referred to the input
  let psrr_read = vector(3) * 0
  let psrr = vector(3) * 0
  let point = 0
  repeat 3
    if gain_dm[point] > 0.1
      if supply_tone[point] > 0
        if output_error[point] > 0
          let psrr_read[point] = 1
          let psrr[point] = 20*log10(supply_tone[point]*gain_dm[point]/output_error[point])
        end
      end
    end
    let point = point + 1
  end
  if psrr_read[0] = 1
    let psrr_50_db = psrr[0]
    echo "psrr_50_db = $&psrr_50_db"
  end
  if psrr_read[1] = 1
    let psrr_1k_db = psrr[1]
    echo "psrr_1k_db = $&psrr_1k_db"
  end
  if psrr_read[2] = 1
    let psrr_100k_db = psrr[2]
    let gain_dm_100k = gain_dm[2]
    echo "psrr_100k_db = $&psrr_100k_db"
    echo "gain_dm_100k = $&gain_dm_100k"
  end
else
  echo "no calibrated code, no psrr figure"
end
.endc
.end
