gimgauge power-up calibration of the whole macro
.include benches/macro.inc

* NO STRAIN
vstrain strain 0 0

.save v(vdd) v(out) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)

.control
* Clock and logic edges force the small steps, and 2 us resolves the output's settling between them.
tran 1u 1.3m 0 2u
let t_to = 1.3e-3
.endc

.include benches/cal_figures.inc
.end
