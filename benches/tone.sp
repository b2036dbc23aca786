gimgauge 1 kHz strain tone after power-up calibration
.include benches/macro.inc
.include benches/enable_high.inc

* STRAIN
* Peak strain 0.015 from 1.0 ms: 9 mV peak between INP and INN at 0.3 V of excitation. The harmonic
* analysis reads the two periods from 1.2 ms, 0.2 ms after the tone starts (about 30 closed-loop time
* constants at the slowest corner) and 0.37 ms after done.
vstrain strain 0 sin(0 0.015 1k 1m)

.save v(vdd) v(out) v(inp) v(inn) v(done) v(cal_err) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vsupply)

.control
* A fixed 1 us step bounds the sample spacing that the harmonic analysis sees.
tran 1u 3.2m 0 1u
let t_to = 1.0e-3

* WAVEFORM
* Columns: time, v(out), v(inp) - v(inn), in volts and seconds.
let tone_input = v(inp) - v(inn)
set wr_singlescale
unset wr_vecnames
option numdgt = 9
wrdata tone.dat v(out) tone_input
.endc

.include benches/cal_figures.inc
.end
