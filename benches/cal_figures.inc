* CALIBRATION FIGURES
* The deck sets t_to, the end of the averaging window, and ramp_time, the supply's ramp from zero, before
* this block runs.
.control
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let t_cross = ramp_time*1.1/supply
let figures_printed = 0

let t_ready = -1
meas tran t_ready when v(done)=$&half rise=1
if t_ready > 0
  * Averages start once the search's last step has settled.
  let t_from = t_ready + 50e-6

  let out_mean = -1
  meas tran out_mean avg v(out) from=$&t_from to=$&t_to
  let supply_mean = 1
  meas tran supply_mean avg i(vsupply) from=$&t_from to=$&t_to
  let err_level = -1
  meas tran err_level find v(cal_err) at=$&t_from

  let code_sum = 0
  let bits_read = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let bit_level = -1
    meas tran bit_level find v(d$bit) at=$&t_from
    if bit_level >= 0
      let bits_read = bits_read + 1
      let code_sum = code_sum + weight*(bit_level gt half)
    end
    let weight = 2*weight
  end

  let t_done_ms = (t_ready - t_cross)*1e3
  echo "t_done_ms = $&t_done_ms"
  let figures_printed = figures_printed + 1
  if out_mean > 0
    let vos_in_mv = (out_mean - half)/30*1e3
    echo "vos_in_mv = $&vos_in_mv"
    let figures_printed = figures_printed + 1
  end
  if supply_mean < 0
    let idd_ua = -supply_mean*1e6
    echo "idd_ua = $&idd_ua"
    let figures_printed = figures_printed + 1
  end
  if bits_read = 7
    echo "code = $&code_sum"
    let figures_printed = figures_printed + 1
  end
  if err_level >= 0
    let cal_err_flag = err_level gt half
    echo "cal_err = $&cal_err_flag"
    let figures_printed = figures_printed + 1
  end
else
  echo "done never rose: no calibration figures"
end
.endc
