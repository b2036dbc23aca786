* DDA OFFSET
* REF is swept with the bridge balanced, and REF* is where OUT crosses MID. The model's offset is the
* REF* that its own gain G would need: vos = REF* - MID/G, with G the closed-loop gain at 1 kHz.
* Each analysis opens a plot of its own, so results are kept in the constants plot. A value left unread
* stays outside every window below. vref is left at REF*.
setplot const
let offset_ok = 0
let supply_v = -1
let mid_v = -1
let ref_star = -1
let gain_1k = -1
let f_3db = -1

op
let const.supply_v = v(vdd)
let const.mid_v = v(mid)
setplot const
destroy all

if supply_v > 0.5
  if abs(mid_v - supply_v / 2) < 0.05 * supply_v
    let offset_ok = 1
  end
end

* SECANT ON REF
* From VDD/60, where the feedback pair rests, and 1 mV above it. OUT moves 30 times as far as REF, so
* an offset of a few mV keeps both first points on the linear part. The search stops within 100 uV of
* MID at OUT (3 uV at REF): an operating point resolves OUT only to about reltol times its level, and a
* tighter stop can leave two steps on the same solution.
if offset_ok = 1
  let offset_ok = 0
  let ref_prev = 0
  let out_prev = 0
  let ref_now = supply_v / 60
  let out_now = 0
  let step = 0
  repeat 8
    if step = 1
      let ref_prev = ref_now
      let out_prev = out_now
      let ref_now = ref_prev + 1e-3
    end
    if step > 1
      let slope = (out_now - out_prev) / (ref_now - ref_prev)
      if slope < 1
        echo "offset: OUT does not follow REF"
        break
      end
      let ref_next = ref_now + (mid_v - out_now) / slope
      let ref_prev = ref_now
      let out_prev = out_now
      let ref_now = ref_next
    end

    alter vref dc = $&ref_now
    let read_out = -1e3
    op
    let const.read_out = v(out)
    setplot const
    destroy all
    if abs(read_out - supply_v / 2) > 0.6 * supply_v
      echo "offset: no valid operating point at REF $&ref_now V"
      break
    end
    let out_now = read_out
    if step > 0
      if abs(out_now - mid_v) < 100e-6
        let ref_star = ref_now
        let offset_ok = 1
        break
      end
    end
    let step = step + 1
  end
  if offset_ok = 0
    echo "offset: OUT never reached MID"
  end
end

* CLOSED LOOP AT REF*
if offset_ok = 1
  alter vref dc = $&ref_star
  alter @vsig_p[acmag] = 0.5
  alter @vsig_n[acmag] = -0.5
  ac dec 20 10 10meg
  let gain = mag(v(out)/(v(inp) - v(inn)))
  let found_gain = -1
  let found_f3db = -1
  meas ac found_gain find gain at=1k
  if found_gain > 1
    let gain_3db = found_gain / sqrt(2)
    meas ac found_f3db when gain=gain_3db fall=1
  end
  let const.gain_1k = found_gain
  let const.f_3db = found_f3db
  setplot const
  destroy all
  alter @vsig_p[acmag] = 0
  alter @vsig_n[acmag] = 0

  if gain_1k > 1
    let ref_star_mv = 1e3 * ref_star
    let vos_mv = 1e3 * (ref_star - mid_v / gain_1k)
    echo "supply_v = $&supply_v"
    echo "mid_v = $&mid_v"
    echo "ref_star_mv = $&ref_star_mv"
    echo "gain_1k = $&gain_1k"
    echo "vos_mv = $&vos_mv"
  else
    echo "offset: no closed-loop gain read"
    let offset_ok = 0
  end
  if f_3db > 0
    let bw_khz = f_3db / 1000
    echo "bw_khz = $&bw_khz"
  end
else
  echo "offset: failed, no figure"
end
