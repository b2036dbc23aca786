* STANDBY FIGURES
* The deck sets t_on_from (start of the reading with EN high), t_fall (EN's falling edge), t_from and t_to
* (the standby window, after the macro has settled) before this block runs, and copies each node it reads
* into a vector node_NAME for NAME among the names below.
.control
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let figures_printed = 0

* EN must be high over the first reading and low over the window
let en_on = -1
let en_off = -1
meas tran en_on min v(en) from=$&t_on_from to=$&t_fall
meas tran en_off max v(en) from=$&t_from to=$&t_to
if en_on > 0.9*supply
  if en_off < 0.1*supply
    if en_off > -0.1*supply
      let supply_on = 1
      meas tran supply_on avg i(vsupply) from=$&t_on_from to=$&t_fall
      if supply_on < 0.5
        let idd_on_ua = -supply_on*1e6
        echo "idd_on_ua = $&idd_on_ua"
        let figures_printed = figures_printed + 1
      end

      * the window and its two halves, so that a current still falling shows
      let t_half = (t_from + t_to)/2
      let supply_mean = 1
      let supply_first = 1
      let supply_last = 1
      meas tran supply_mean avg i(vsupply) from=$&t_from to=$&t_to
      meas tran supply_first avg i(vsupply) from=$&t_from to=$&t_half
      meas tran supply_last avg i(vsupply) from=$&t_half to=$&t_to
      if supply_mean < 0.5
        if supply_first < 0.5
          if supply_last < 0.5
            let idd_ua = -supply_mean*1e6
            let idd_first_ua = -supply_first*1e6
            let idd_last_ua = -supply_last*1e6
            echo "idd_ua = $&idd_ua"
            echo "idd_first_ua = $&idd_first_ua"
            echo "idd_last_ua = $&idd_last_ua"
            let figures_printed = figures_printed + 3
          end
        end
      end

      * node levels over the window, in mV; a node the deck could not read prints nothing
      foreach name out ref mid fb vbp vn s enb_bias enb_dac x y ss sf xp xn
        let level = -1e3
        meas tran level avg node_$name from=$&t_from to=$&t_to
        if level > -100
          let level_mv = level*1e3
          echo v_{$name}_mv = $&level_mv
          let figures_printed = figures_printed + 1
        end
      end
    else
      echo "EN below VSS in the window: no standby figures"
    end
  else
    echo "EN not low in the window: no standby figures"
  end
else
  echo "EN not high before its fall: no standby figures"
end
.endc
