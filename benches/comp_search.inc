* OFFSET SEARCH
* Needs a source vdiff in series with INP, nodes vdd, inp, inn and q, and a CLK rising edge at 200 ns.
* Each trial is one decision from rest, and every decision must land at a logic level, or no figure is
* printed. The bracket is +-10 mV, about 7 sigma of the drawn comparator's 1.39 mV and over 3 sigma at the
* specification's 3 mV bound. Nine halvings from its middle leave a 39 uV window (+-20 uV at its middle),
* under 3 % of that sigma and of the mean's 1.5 mV bound. The ends are never tried: a figure needs one
* decision of each kind, so an offset beyond the bracket, a stuck output or inverted inputs, which all run
* the window to an end on one kind alone, print none.
setplot const
let search_ok = 1
let lo = -10e-3
let hi = 10e-3
let d_lo = 0
let d_hi = 0
let seen_low = 0
let seen_high = 0
let trial = 0
let d_trial = 0
let q_trial = 0
let v_trial = 0

repeat 9
  let trial = (lo + hi) / 2
  alter vdiff dc = $&trial
  let d_trial = 1e3
  let q_trial = -1e3
  let v_trial = 0

  tran 2n 600n
  let before = time lt 190n
  let n_pre = floor(mean(before) * length(before) + 0.5) - 1
  let n_end = length(time) - 1
  let const.d_trial = v(inp)[n_pre] - v(inn)[n_pre]
  let const.q_trial = v(q)[n_end]
  let const.v_trial = v(vdd)[n_pre]
  setplot const
  destroy all

  * DECISION
  * Values left unread by a failed step stay outside every window below.
  let decision = -1
  if abs(d_trial) < 0.2
    if v_trial > 0.5
      if abs(q_trial - v_trial) < 0.2 * v_trial
        let decision = 1
      end
      if abs(q_trial) < 0.2 * v_trial
        let decision = 0
      end
    end
  end
  if decision < 0
    echo "offset search: no valid decision at trial $&trial V"
    let search_ok = 0
    break
  end

  * BRACKET
  if decision = 1
    let hi = trial
    let d_hi = d_trial
    let seen_high = 1
  else
    let lo = trial
    let d_lo = d_trial
    let seen_low = 1
  end
end

if search_ok = 1
  if seen_low = 0
    echo "offset search: Q high at every trial, the offset lies below the bracket or Q is stuck"
    let search_ok = 0
  end
  if seen_high = 0
    echo "offset search: Q low at every trial, the offset lies above the bracket or Q is stuck"
    let search_ok = 0
  end
end

if search_ok = 1
  let vos_mv = (d_lo + d_hi) / 2 * 1e3
  let window_mv = (d_hi - d_lo) * 1e3
  echo "offset search: bracket $&window_mv mV wide"
  echo "vos_mv = $&vos_mv"
else
  echo "offset search: failed, no figure"
end
