* ENABLE FIGURES
* The deck sets t_to, the end of the averaging window, before this block runs. EN rises with the supply,
* falls once, then rises again; done must stay low until that second rise.
.control
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let figures_printed = 0

* EN'S EDGES
let t_en_fall = -1
let t_en_rise = -1
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_en_rise when v(en)=$&half rise=2
let sequence_ok = 0
if t_en_fall > 0
  if t_en_rise > t_en_fall
    let done_before = supply
    meas tran done_before max v(done) from=0 to=$&t_en_rise
    if done_before < half
      let sequence_ok = 1
    else
      echo "enable: done rose before EN's second rise, so the first search was not cut short"
    end
  end
end

if sequence_ok = 1
  * STANDBY
  * The supply current over the second half of the time EN is low
  let t_standby = (t_en_fall + t_en_rise)/2
  let standby_mean = 1
  meas tran standby_mean avg i(vsupply) from=$&t_standby to=$&t_en_rise
  if standby_mean < 0
    let idd_standby_ua = -standby_mean*1e6
    echo "idd_standby_ua = $&idd_standby_ua"
    let figures_printed = figures_printed + 1
  end

  let t_ready = -1
  meas tran t_ready when v(done)=$&half rise=1
  if t_ready > t_en_rise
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

    let t_done_ms = (t_ready - t_en_rise)*1e3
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
    echo "done never rose after EN: no enable figures"
  end
else
  echo "no power-down in mid-search read: no enable figures"
end
.endc
