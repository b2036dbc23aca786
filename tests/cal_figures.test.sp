calibration figures on synthetic waveforms with known answers
* Run from the project's root: ngspice -b tests/cal_figures.test.sp

* SYNTHETIC MACRO
.param supply = 1.2
.param t_ramp = 100u
.csparam ramp_time = {t_ramp}
.param t_done = 0.9m
.param out_level = 0.609
.param err_level = 0
.param load = 40k
.param bits_low = 0
.param bits_high = 1.2
vsupply vdd 0 pwl(0 0 {t_ramp} {supply})
rload vdd 0 {load}
vdone done 0 pwl(0 0 {t_done} 0 {t_done + 10n} {supply})
vout out 0 {out_level}
verr cal_err 0 {err_level}
vd0 d0 0 {bits_high}
vd1 d1 0 {bits_low}
vd2 d2 0 {bits_low}
vd3 d3 0 {bits_high}
vd4 d4 0 {bits_high}
vd5 d5 0 {bits_low}
vd6 d6 0 {bits_high}

* CASE 1
* Code 89 (LSB first 1001101), +0.3 mV, 30 uA, done 0.80833 ms after 91.667 us.
.control
let passed = 0
let failed = 0
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
.endc
.include ../benches/cal_figures.inc
.control
if abs(t_done_ms - 0.808338) < 1e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 t_done_ms"
end
if abs(vos_in_mv - 0.3) < 3e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 vos_in_mv"
end
if abs(idd_ua - 30) < 0.05
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 idd_ua"
end
if code_sum = 89
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 code"
end
if cal_err_flag = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 cal_err"
end
if figures_printed = 5
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 figures printed"
end

* CASE 2
* Complemented bits (code 38), -0.5 mV at 1.1 V, 22 uA, error flag, done 0.9 ms after 100 us.
alterparam supply = 1.1
alterparam t_done = 1.0m
alterparam out_level = 0.535
alterparam err_level = 1.1
alterparam load = 50k
alterparam bits_low = 1.1
alterparam bits_high = 0
reset
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
.endc
.include ../benches/cal_figures.inc
.control
if abs(t_done_ms - 0.9) < 1e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 t_done_ms"
end
if abs(vos_in_mv + 0.5) < 3e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 vos_in_mv"
end
if abs(idd_ua - 22) < 0.05
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 idd_ua"
end
if code_sum = 38
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 code"
end
if cal_err_flag = 1
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 cal_err"
end

* CASE 3
* Done never rises: no figure at all.
alterparam supply = 1.2
alterparam t_done = 2m
alterparam out_level = 0.609
alterparam err_level = 0
alterparam load = 40k
alterparam bits_low = 0
alterparam bits_high = 1.2
reset
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
.endc
.include ../benches/cal_figures.inc
.control
if figures_printed = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 3 printed figures without done"
end

* CASE 4
* Output not saved: its figure must not be printed.
alterparam t_done = 0.9m
reset
save v(vdd) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
let vos_in_mv = 1e9
.endc
.include ../benches/cal_figures.inc
.control
if figures_printed = 4 and vos_in_mv = 1e9
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 4 printed an offset without the output"
end

* CASE 5
* A 200 us ramp: 1.1 V is crossed at 183.33 us, so done at 1.0 ms is 0.81667 ms after it.
alterparam t_ramp = 200u
alterparam t_done = 1.0m
reset
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
.endc
.include ../benches/cal_figures.inc
.control
if abs(t_done_ms - 0.816667) < 1e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 5 t_done_ms with a 200 us ramp: $&t_done_ms"
end

echo "cal_figures: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
.endc
.end
