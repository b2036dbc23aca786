gimgauge cmrr: 50 Hz common-mode rejection of the closed loop at gain 30, at the calibrated code

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* The whole bridge rides on vcm, so both inputs move together through their 500 Ohm.
* The differential run and the DC strain use the lower arms instead, half on each.
vcm foot 0 dc 0 ac 0
.include benches/bridge_imbalance.inc
vexcite exc foot {vexc}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinp_low inp inp_foot {1k*(1 + arm_mismatch)}
vsig_p inp_foot foot dc 0 ac 0
rinn_high exc inn {1k*(1 + arm_mismatch)}
rinn_low inn inn_foot {1k*(1 - arm_mismatch)}
vsig_n inn_foot foot dc 0 ac 0

.include benches/static_pins.inc
.include benches/code_pins.inc

* AMPLIFIER
xdut vdd 0 en inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

.save v(out) v(inp) v(inn) v(vdd) v(xdut.mid)

* A mismatch draw (the kit's MC_MM_SWITCH at 1) is read at no strain alone: no row over draws reads the
* full-scale points.
.csparam mismatch_draw = {MC_MM_SWITCH}

.control
set trim_mid_node = xdut.mid
.include benches/trim_search.inc

if trim_ok = 1
  * THREE DC INPUTS
  * No strain, then +9 and -9 mV between INP and INN (full-scale strain), the code held. Each ac opens a
  * plot of its own, so the gains are kept in the constants plot; one left unread stays at zero.
  setplot const
  let dc_inputs = vector(3) * 0
  let dc_inputs[1] = 9e-3
  let dc_inputs[2] = -9e-3
  let a_dm = vector(3) * 0
  let a_cm = vector(3) * 0
  let point = 0
  let dc_points = 3
  if mismatch_draw > 0
    let dc_points = 1
  end
  repeat 3
    if point = dc_points
      break
    end
    let level_p = dc_inputs[point]
    let level_n = -dc_inputs[point]
    alter vsig_p dc = $&level_p
    alter vsig_n dc = $&level_n

    * DIFFERENTIAL
    alter @vcm[acmag] = 0
    alter @vsig_p[acmag] = 0.5
    alter @vsig_n[acmag] = -0.5
    ac lin 1 50 50
    let const.a_dm[const.point] = mag(v(out)/(v(inp) - v(inn)))
    setplot const
    destroy all

    * COMMON MODE
    alter @vsig_p[acmag] = 0
    alter @vsig_n[acmag] = 0
    alter @vcm[acmag] = 1
    ac lin 1 50 50
    let const.a_cm[const.point] = mag(v(out)/((v(inp) + v(inn))/2))
    setplot const
    destroy all
    let point = point + 1
  end
  alter vsig_p dc = 0
  alter vsig_n dc = 0
  alter @vcm[acmag] = 0

  * FIGURES
  let cmrr_read = vector(3) * 0
  let point = 0
  repeat 3
    if a_dm[point] > 1
      if a_cm[point] > 0
        let cmrr_read[point] = 1
      end
    end
    let point = point + 1
  end
  if cmrr_read[0] = 1
    let gain_dm_50hz = a_dm[0]
    let cmrr_db = 20*log10(a_dm[0]/a_cm[0])
    echo "gain_dm_50hz = $&gain_dm_50hz"
    echo "cmrr_db = $&cmrr_db"
  end
  if cmrr_read[1] = 1
    let cmrr_plus_db = 20*log10(a_dm[1]/a_cm[1])
    echo "cmrr_plus_db = $&cmrr_plus_db"
  end
  if cmrr_read[2] = 1
    let cmrr_minus_db = 20*log10(a_dm[2]/a_cm[2])
    echo "cmrr_minus_db = $&cmrr_minus_db"
  end
  if cmrr_read[1] = 1
    if cmrr_read[2] = 1
      let cmrr_fs_db = (cmrr_plus_db + cmrr_minus_db - abs(cmrr_plus_db - cmrr_minus_db))/2
      echo "cmrr_fs_db = $&cmrr_fs_db"
    end
  end
else
  echo "no calibrated code, no cmrr figure"
end
.endc
.end
