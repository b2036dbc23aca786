* TAP FIGURES FROM tap_gain
* tap_gain holds the closed-loop gain of taps 0 to 7. A tap left unread holds zero or less, and then no
* figure prints. Steps are in percent of the lower tap's gain; the smallest and the largest are kept.
let taps_read = 0
if length(tap_gain) = 8
  if vecmin(tap_gain) > 1
    let taps_read = 1
  end
end

if taps_read = 1
  let tap_steps = (tap_gain[1,7] / tap_gain[0,6] - 1) * 100
  let tap_step_min_pct = vecmin(tap_steps)
  let tap_step_max_pct = vecmax(tap_steps)
  let tap = 0
  repeat 8
    let gain_tap = tap_gain[tap]
    echo "gain_tap$&tap = $&gain_tap"
    let tap = tap + 1
  end
  echo "tap_step_min_pct = $&tap_step_min_pct"
  echo "tap_step_max_pct = $&tap_step_max_pct"
else
  echo "taps: a tap's gain unread, no tap figure"
end
