gimgauge ac: headroom, loop gain and closed-loop gain at the calibrated code, tap 4, 20 pF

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
xbias vdd 0 vbp gg_bias
xdda vdd 0 inp inn fb_dda ref out vbp gg_dda
xfb vdd 0 out fb_string gt0 gt1 gt2 gg_fbstring
vinj fb_dda fb_string dc 0 ac 0
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 ref mid gg_dac
xcomp vdd 0 cmp_clk out mid cmp_q gg_comp
cload out 0 20p

* STRING PROBE
* AC current into the string's FB node, for its Thevenin resistance
iprobe 0 fb_string dc 0 ac 0

.save v(out) v(inp) v(inn) v(fb_dda) v(fb_string) v(mid) v(xdda.ss) v(xdda.sf) v(xdda.x) v(xdda.y) v(vdd) i(vinj)

.control
set trim_mid_node = mid
.include benches/trim_search.inc

if trim_ok = 1
  * HEADROOM AT THREE DC INPUTS
  * No strain, then +9 and -9 mV between INP and INN (full-scale strain), the code held. A node left
  * unread keeps its value from before, which no window below accepts.
  setplot const
  let dc_inputs = vector(3) * 0
  let dc_inputs[1] = 9e-3
  let dc_inputs[2] = -9e-3
  let node_supply = vector(3) * 0 - 1
  let node_out = vector(3) * 0 - 1e3
  let node_ss = vector(3) * 0 - 1e3
  let node_sf = vector(3) * 0 - 1e3
  let node_x = vector(3) * 0 - 1e3
  let node_y = vector(3) * 0 - 1e3
  let point = 0
  repeat 3
    let level_p = dc_inputs[point]
    let level_n = -dc_inputs[point]
    alter vsig_p dc = $&level_p
    alter vsig_n dc = $&level_n
    op
    let const.node_supply[const.point] = v(vdd)
    let const.node_out[const.point] = v(out)
    let const.node_ss[const.point] = v(xdda.ss)
    let const.node_sf[const.point] = v(xdda.sf)
    let const.node_x[const.point] = v(xdda.x)
    let const.node_y[const.point] = v(xdda.y)
    setplot const
    destroy all
    let point = point + 1
  end
  alter vsig_p dc = 0
  alter vsig_n dc = 0

  let points_read = 0
  if vecmin(node_supply) > 0.5
    if vecmin(node_out) > -1
      if vecmin(node_ss) > -1
        if vecmin(node_sf) > -1
          if vecmin(node_x) > -1
            if vecmin(node_y) > -1
              let points_read = 3
            end
          end
        end
      end
    end
  end

  if points_read = 3
    let vsd_tail_sense = node_supply - node_ss
    let vsd_tail_feedback = node_supply - node_sf
    let vsd_fb_x = node_sf - node_x
    let vsd_fb_y = node_sf - node_y
    let vsd_fb = 1000 * (vsd_fb_x + vsd_fb_y - abs(vsd_fb_x - vsd_fb_y)) / 2
    let vsd_tail = 1000 * (vsd_tail_sense + vsd_tail_feedback - abs(vsd_tail_sense - vsd_tail_feedback)) / 2
    let vout_op_v = node_out[0]
    let vout_plus_v = node_out[1]
    let vout_minus_v = node_out[2]
    let y_minus_x_mv = 1000 * (node_y[0] - node_x[0])
    let vsd_fb_zero_mv = vsd_fb[0]
    let vsd_fb_plus_mv = vsd_fb[1]
    let vsd_fb_minus_mv = vsd_fb[2]
    let vsd_fb_min_mv = vecmin(vsd_fb)
    let vsd_tail_zero_mv = vsd_tail[0]
    let vsd_tail_plus_mv = vsd_tail[1]
    let vsd_tail_minus_mv = vsd_tail[2]
    let vsd_tail_min_mv = vecmin(vsd_tail)
    echo "vout_op_v = $&vout_op_v"
    echo "vout_plus_v = $&vout_plus_v"
    echo "vout_minus_v = $&vout_minus_v"
    echo "y_minus_x_mv = $&y_minus_x_mv"
    echo "vsd_fb_zero_mv = $&vsd_fb_zero_mv"
    echo "vsd_fb_plus_mv = $&vsd_fb_plus_mv"
    echo "vsd_fb_minus_mv = $&vsd_fb_minus_mv"
    echo "vsd_fb_min_mv = $&vsd_fb_min_mv"
    echo "vsd_tail_zero_mv = $&vsd_tail_zero_mv"
    echo "vsd_tail_plus_mv = $&vsd_tail_plus_mv"
    echo "vsd_tail_minus_mv = $&vsd_tail_minus_mv"
    echo "vsd_tail_min_mv = $&vsd_tail_min_mv"
  else
    echo "headroom: a node or an operating point unread, no headroom figure"
  end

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
