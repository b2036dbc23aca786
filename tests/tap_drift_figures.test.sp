tap and drift figures on vectors with known answers
* Run from the project's root: ngspice -b tests/tap_drift_figures.test.sp

vdummy a 0 1
rdummy a 0 1k

.control
let passed = 0
let failed = 0
op

* TAPS, CASE 1
* Gains rise by 1 % a tap except one step of 0.5 % (taps 2 to 3) and one of 2 % (taps 5 to 6).
let tap_gain = vector(8)
let tap_gain[0] = 29
let tap_gain[1] = 29 * 1.01
let tap_gain[2] = tap_gain[1] * 1.01
let tap_gain[3] = tap_gain[2] * 1.005
let tap_gain[4] = tap_gain[3] * 1.01
let tap_gain[5] = tap_gain[4] * 1.01
let tap_gain[6] = tap_gain[5] * 1.02
let tap_gain[7] = tap_gain[6] * 1.01
.include ../benches/tap_figures.inc
if taps_read = 1 and abs(tap_step_min_pct - 0.5) < 1e-6 and abs(tap_step_max_pct - 2) < 1e-6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL taps case 1: smallest and largest step"
end

* TAPS, CASE 2
* The same steps in reverse order: the smallest step now lies late and the largest early.
let reversed = tap_gain
let tap_gain[0] = 29
let tap_gain[1] = 29 * 1.01
let tap_gain[2] = tap_gain[1] * 1.02
let tap_gain[3] = tap_gain[2] * 1.01
let tap_gain[4] = tap_gain[3] * 1.01
let tap_gain[5] = tap_gain[4] * 1.005
let tap_gain[6] = tap_gain[5] * 1.01
let tap_gain[7] = tap_gain[6] * 1.01
.include ../benches/tap_figures.inc
if taps_read = 1 and abs(tap_step_min_pct - 0.5) < 1e-6 and abs(tap_step_max_pct - 2) < 1e-6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL taps case 2: steps in the other order"
end

* TAPS, CASE 3
* Tap 3 falls below tap 2: the smallest step is negative, about -1.96 %.
let tap_gain[3] = tap_gain[2] * 0.98
.include ../benches/tap_figures.inc
if taps_read = 1 and abs(tap_step_min_pct + 2) < 1e-6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL taps case 3: a falling step must read negative"
end

* TAPS, CASE 4
* One tap unread (zero) and a short vector: no figure.
let tap_gain[5] = 0
.include ../benches/tap_figures.inc
if taps_read = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL taps case 4: an unread tap printed figures"
end
let tap_gain = vector(7) + 29
.include ../benches/tap_figures.inc
if taps_read = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL taps case 4: seven taps printed figures"
end

* DRIFT, CASE 1
* At 1.2 V, OUT 0.603, 0.6024 and 0.6045 V: +0.1, +0.08 and +0.15 mV at the input, 1 uV/C.
let drift_supply = vector(3) * 0 + 1.2
let drift_out = vector(3)
let drift_out[0] = 0.603
let drift_out[1] = 0.6024
let drift_out[2] = 0.6045
.include ../benches/drift_figures.inc
if drift_read = 1 and abs(vos_27c_mv - 0.1) < 1e-6 and abs(vos_0c_mv - 0.08) < 1e-6 and abs(vos_70c_mv - 0.15) < 1e-6 and abs(drift_uv_per_c - 1) < 1e-6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL drift case 1: known residuals and drift"
end

* DRIFT, CASE 2
* Hot and cold swapped: the drift changes sign.
let drift_out[1] = 0.6045
let drift_out[2] = 0.6024
.include ../benches/drift_figures.inc
if drift_read = 1 and abs(drift_uv_per_c + 1) < 1e-6 and abs(vos_0c_mv - 0.15) < 1e-6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL drift case 2: swapped temperatures"
end

* DRIFT, CASE 3
* A point unread, then a supply that moved: no figure either time.
let drift_out[2] = -1e3
.include ../benches/drift_figures.inc
if drift_read = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL drift case 3: an unread point printed figures"
end
let drift_out[2] = 0.6045
let drift_supply[1] = 1.1
.include ../benches/drift_figures.inc
if drift_read = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL drift case 3: a moved supply printed figures"
end

echo "tap_drift_figures: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
.endc
.end
