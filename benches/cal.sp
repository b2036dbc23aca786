gimgauge power-up calibration of the whole macro
.include benches/macro.inc
.include benches/enable_high.inc

* NO STRAIN
vstrain strain 0 0

.save v(vdd) v(out) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)

.control
* Clock and logic edges force the small steps, and 2 us resolves the output's settling between them.
* done rises by 0.93 ms at every corner; the window from 50 us after it to 1.1 ms holds at least four
* clock periods of the settled output.
tran 1u 1.1m 0 2u
let t_to = 1.1e-3

* WAVEFORM FOR THE DATASHEET
* Columns: time, v(vdd), v(out), v(done), the code on the D pins
let code_half = v(vdd)/2
let code_pins = (v(d0) gt code_half) + 2*(v(d1) gt code_half) + 4*(v(d2) gt code_half)
let code_pins = code_pins + 8*(v(d3) gt code_half) + 16*(v(d4) gt code_half)
let code_pins = code_pins + 32*(v(d5) gt code_half) + 64*(v(d6) gt code_half)
set wr_singlescale
unset wr_vecnames
wrdata cal.dat v(vdd) v(out) v(done) code_pins
.endc

.include benches/cal_figures.inc
.end
