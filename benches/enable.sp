gimgauge power-down by EN in mid-search, then power-up by EN and a full calibration, whole macro
.include benches/macro.inc

* ENABLE
* High with the supply's ramp, low from 0.3 cycle after the clock edge that decides bit 6 of the first
* search (edge 12 after the release of rst_n at every corner's ramp) for 100 us, then high again
.param t_en_fall = {19.3*clock_period}
.param t_en_rise = {t_en_fall + 100u}
ven en_source 0 pwl(0 0 {t_ramp} {vdd} {t_en_fall} {vdd} {t_en_fall + 10n} 0 {t_en_rise} 0 {t_en_rise + 10n} {vdd})
ren en_source en 1k
cen en 0 5f

* NO STRAIN
vstrain strain 0 0

.save v(vdd) v(out) v(en) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)

.control
* done rises 24 cycles after EN, near 1.40 ms; the window after it is 100 us.
tran 1u 1.55m 0 2u
let t_to = 1.55e-3
.endc

.include benches/enable_figures.inc
.end
