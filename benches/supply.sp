gimgauge residual offset after a power-up calibration, with the supply moved to 1.1 V and 1.3 V
.include benches/macro.inc
.include benches/enable_high.inc

* NO STRAIN
vstrain strain 0 0

* SUPPLY STEPS
* The macro calibrates at the corner's supply (the rows hold it at 1.2 V). The supply then steps to
* 1.1 V and on to 1.3 V in 20 us each, and OUT is read over the last 20 us of each level.
.csparam supply_cal = {vdd}

.save v(vdd) v(out) v(done) v(cal_err)

.control
let move_low = 1.0e-3
let move_high = 1.1e-3
let slew_time = 20e-6
let window = 20e-6
let t_end = 1.2e-3
let level_low = 1.1
let level_high = 1.3
let ramp_ok = 0
if ramp_time < move_low - window - 50e-6
  let ramp_ok = 1
  let t_low = move_low + slew_time
  let t_high = move_high + slew_time
  alter @vsupply[pwl] = [ 0 0 $&ramp_time $&supply_cal $&move_low $&supply_cal $&t_low $&level_low $&move_high $&level_low $&t_high $&level_high ]
else
  echo "supply ramp ends too late for the schedule, no residual figure"
end

if ramp_ok = 1
  * Clock and logic edges force the small steps, as in the calibration bench.
  tran 1u $&t_end 0 2u

  * WINDOWS
  * Each level is read just before the supply moves on, so OUT has had 80 us to settle.
  let window_end = vector(3)
  let window_end[0] = move_low
  let window_end[1] = move_high
  let window_end[2] = t_end
  let window_level = vector(3)
  let window_level[0] = supply_cal
  let window_level[1] = level_low
  let window_level[2] = level_high

  * CALIBRATION DONE
  let half = supply_cal/2
  let t_ready = -1
  meas tran t_ready when v(done)=$&half rise=1
  let t_first = window_end[0] - window
  let calibrated = 0
  if t_ready > 0
    if t_ready + 50e-6 < t_first
      let err_level = -1
      meas tran err_level find v(cal_err) at=$&t_first
      if err_level >= 0
        if err_level < half
          let calibrated = 1
        else
          echo "calibration ended at an end code, no residual figure"
        end
      else
        echo "cal_err unread, no residual figure"
      end
    else
      echo "done rose too late for the first window, no residual figure"
    end
  else
    echo "done never rose, no residual figure"
  end

  * RESIDUAL AT EACH LEVEL
  * A level whose supply or OUT is not read, or whose supply misses its target by 2 mV, prints nothing.
  if calibrated = 1
    let residual = vector(3)*0 - 1e3
    let point = 0
    repeat 3
      let t_to = window_end[point]
      let t_from = t_to - window
      let supply_mean = -1
      let out_mean = -1
      meas tran supply_mean avg v(vdd) from=$&t_from to=$&t_to
      meas tran out_mean avg v(out) from=$&t_from to=$&t_to
      if abs(supply_mean - window_level[point]) < 2e-3
        if out_mean > 0
          let residual[point] = (out_mean - supply_mean/2)/30*1e3
        end
      end
      let point = point + 1
    end
    let vos_cal_mv = residual[0]
    let vos_1v1_mv = residual[1]
    let vos_1v3_mv = residual[2]
    if vos_cal_mv > -1e2
      echo "vos_cal_mv = $&vos_cal_mv"
    else
      echo "calibration supply: a level unread, no figure"
    end
    if vos_1v1_mv > -1e2
      echo "vos_1v1_mv = $&vos_1v1_mv"
    else
      echo "1.1 V: a level unread, no figure"
    end
    if vos_1v3_mv > -1e2
      echo "vos_1v3_mv = $&vos_1v3_mv"
    else
      echo "1.3 V: a level unread, no figure"
    end
  end

  * WAVEFORM FOR THE DATASHEET
  * Columns: time, v(vdd), v(out), v(done)
  set wr_singlescale
  unset wr_vecnames
  wrdata supply.dat v(vdd) v(out) v(done)
end
.endc
.end
