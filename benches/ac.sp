gimgauge ac: headroom, loop gain and closed-loop gain at the calibrated code, tap 4, 20 pF

* SOLVER
* Each operating point goes straight to gmin stepping: the first plain Newton attempt from zero fails
* here at nearly every point and cost a quarter to a third of the run at tt; the figures printed there
* were the same to the last digit with and without it.
.option noopiter

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* Four 1 kOhm arms from vexc put 0.15 V on both inputs through 500 Ohm.
* The differential test signal rides on the lower arms, half on each, and so does the DC strain.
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

* AMPLIFIER
* The leaves are wired as in gg_analog, except for the injection source between the string's FB and the DDA's.
xbias vdd 0 en vbp gg_bias
xdda vdd 0 inp inn fb_dda ref out vbp gg_dda
xfb vdd 0 out fb_string gt0 gt1 gt2 gg_fbstring
vinj fb_dda fb_string dc 0 ac 0
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref mid gg_dac
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
cload out 0 20p

* STRING PROBE
* AC current into the string's FB node, for its Thevenin resistance
iprobe 0 fb_string dc 0 ac 0

.save v(out) v(inp) v(inn) v(fb_dda) v(fb_string) v(mid) v(xdda.ss) v(xdda.sf) v(xdda.x) v(xdda.y) v(vdd) i(vinj)

* A mismatch draw (the kit's MC_MM_SWITCH at 1) reads the code's offset and the closed loop alone: no row
* over draws reads the headroom, the loop gain or the string's Thevenin.
.csparam mismatch_draw = {MC_MM_SWITCH}

.control
set trim_mid_node = mid
.include benches/trim_search.inc

if trim_ok = 1
  if mismatch_draw = 0
.include benches/headroom.inc

    * LOOP GAIN
    * The DDA's FB input is a gate, so the voltage ratio across vinj is the loop gain.
    alter @vinj[acmag] = 1
    ac dec 20 1 100meg
    let loop = -v(fb_string)/v(fb_dda)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    let open_mag = mag(v(out)/v(fb_dda))
    let t0 = -1
    let a0 = -1
    let phase_low = 180
    let f_cross = -1
    let phase_cross = 1
    meas ac t0 find loop_mag at=1
    meas ac a0 find open_mag at=1
    meas ac phase_low find loop_phase at=1
    meas ac f_cross when loop_mag=1 fall=1
    meas ac phase_cross find loop_phase when loop_mag=1 fall=1

    * CURVES FOR THE DATASHEET
    * Columns: frequency, |T|, phase of T in degrees
    set wr_singlescale
    unset wr_vecnames
    wrdata ac_loop.dat loop_mag loop_phase

    * A loop that starts near 180 degrees is positive feedback: no figure then.
    if abs(phase_low) < 45
      if t0 > 1
        echo "t0 = $&t0"
      end
      if a0 > 1
        let a0_db = 20*log10(a0)
        echo "a0_db = $&a0_db"
      end
      if f_cross > 0
        if phase_cross < 0
          let pm_deg = 180 + phase_cross
          let f_cross_khz = f_cross/1000
          echo "f_cross_khz = $&f_cross_khz"
          echo "pm_deg = $&pm_deg"
        end
      end
    end

    * FEEDBACK STRING THEVENIN AT 1 KHZ
    * The string's FB node is H v(OUT) + Z i, with i the current into the string. One run drives the loop
    * through vinj, the other injects 1 A at the node; solving both for Z removes the loop's response and
    * the current taken by the gate, so Z is the string's and the trim tree's own.
    setplot const
    let drive_out = 0
    let drive_node = 0
    let drive_current = 0
    let probe_out = 0
    let probe_node = 0
    let probe_current = 0

    alter @vinj[acmag] = 1
    ac lin 1 1k 1k
    let const.drive_out = v(out)
    let const.drive_node = v(fb_string)
    let const.drive_current = i(vinj)
    setplot const
    destroy all

    alter @vinj[acmag] = 0
    alter @iprobe[acmag] = 1
    ac lin 1 1k 1k
    let const.probe_out = v(out)
    let const.probe_node = v(fb_string)
    let const.probe_current = 1 + i(vinj)
    setplot const
    destroy all
    alter @iprobe[acmag] = 0

    let probe_det = probe_current * drive_out - drive_current * probe_out
    if mag(probe_det) > 0
      let fb_thevenin_kohm = mag((probe_node * drive_out - drive_node * probe_out) / probe_det) / 1000
      echo "fb_thevenin_kohm = $&fb_thevenin_kohm"
    else
      echo "feedback string Thevenin: a run unread, no figure"
    end
  end

  * CLOSED LOOP
  alter @vsig_p[acmag] = 0.5
  alter @vsig_n[acmag] = -0.5
  ac dec 20 10 10meg
  let gain = mag(v(out)/(v(inp) - v(inn)))
  let gain_1k = -1
  let f_3db = -1
  meas ac gain_1k find gain at=1k
  * Columns: frequency, closed-loop gain in V/V
  wrdata ac_closed.dat gain
  if gain_1k > 0
    let gain_3db = gain_1k/sqrt(2)
    meas ac f_3db when gain=gain_3db fall=1
    echo "gain_1k = $&gain_1k"
  end
  if f_3db > 0
    let bw_khz = f_3db/1000
    echo "bw_khz = $&bw_khz"
  end
else
  echo "no calibrated code, no ac figure"
end
.endc
.end
