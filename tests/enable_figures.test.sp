enable figures on synthetic waveforms with known answers
* Run from the project's root: ngspice -b tests/enable_figures.test.sp

* SYNTHETIC MACRO
* EN rises with the supply, falls at t_fall and rises at t_rise; the macro draws 30 uA with EN high (at
* 1.2 V) and 50 nA with it low.
.param supply = 1.2
.param t_ramp = 100u
.param t_fall = 0.6m
.param t_rise = 0.7m
.param t_done = 1.4m
.param out_level = 0.6036
.param err_level = 0
.param bits_low = 0
.param bits_high = 1.2
vsupply vdd 0 pwl(0 0 {t_ramp} {supply})
ven en 0 pwl(0 0 {t_ramp} {supply} {t_fall} {supply} {t_fall + 10n} 0 {t_rise} 0 {t_rise + 10n} {supply})
rleak vdd 0 {supply/50n}
gload vdd 0 en 0 {30u/1.2}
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
* Done 0.7 ms after EN's second rise (1.35 ms after its first, 0.8 ms after its fall), +0.12 mV, code 89,
* 30 uA on and 50 nA in standby
.control
let passed = 0
let failed = 0
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc
.include ../benches/enable_figures.inc
.control
if abs(t_done_ms - 0.7) < 1e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 t_done_ms"
end
if abs(vos_in_mv - 0.12) < 3e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 vos_in_mv"
end
if abs(idd_ua - 30.05) < 0.05
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 idd_ua"
end
if abs(idd_standby_ua - 0.05) < 0.005
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 idd_standby_ua"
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
if figures_printed = 6
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 1 figures printed"
end

* CASE 2
* A negative offset at 1.1 V, an error flag, a longer standby: done 0.65 ms after EN's rise
alterparam supply = 1.1
alterparam t_fall = 0.5m
alterparam t_rise = 0.75m
alterparam out_level = 0.5365
alterparam err_level = 1.1
alterparam bits_high = 1.1
reset
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc
.include ../benches/enable_figures.inc
.control
if abs(t_done_ms - 0.65) < 1e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 t_done_ms"
end
if abs(vos_in_mv + 0.45) < 3e-3
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 vos_in_mv"
end
if abs(idd_standby_ua - 0.05) < 0.005
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 idd_standby_ua"
end
if cal_err_flag = 1
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 2 cal_err"
end

* CASE 3
* Done rises while EN is low: the first search was not cut short, so no figure at all.
alterparam supply = 1.2
alterparam t_fall = 0.6m
alterparam t_rise = 0.7m
alterparam t_done = 0.65m
alterparam out_level = 0.6036
alterparam err_level = 0
alterparam bits_high = 1.2
reset
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc
.include ../benches/enable_figures.inc
.control
if figures_printed = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 3 printed figures with done before EN's rise"
end

* CASE 4
* EN never falls: no figure at all.
alterparam t_fall = 1.6m
alterparam t_rise = 1.7m
alterparam t_done = 1.4m
reset
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc
.include ../benches/enable_figures.inc
.control
if figures_printed = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 4 printed figures without a power-down"
end

* CASE 5
* Done never rises after EN: the standby current alone.
alterparam t_fall = 0.6m
alterparam t_rise = 0.7m
alterparam t_done = 2m
reset
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc
.include ../benches/enable_figures.inc
.control
if figures_printed = 1
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 5 printed more than the standby current without done"
end

* CASE 6
* Output not saved: its figure must not be printed.
alterparam t_done = 1.4m
reset
save v(vdd) v(en) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
let vos_in_mv = 1e9
.endc
.include ../benches/enable_figures.inc
.control
if figures_printed = 5 and vos_in_mv = 1e9
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL case 6 printed an offset without the output"
end

echo "enable_figures: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
.endc
.end
