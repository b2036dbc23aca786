gg_comp offset with OUT's load and the DAC's MID tap on its inputs

* SOLVER
* Each operating point goes straight to gmin stepping: the first plain Newton attempt from zero fails
* here at nearly every point and cost a quarter to a third of the run at tt; the figures printed there
* were the same to the last digit with and without it.
.option noopiter

* SUPPLY
vsup vdd 0 {vdd}

* MID TAP, DAC AT CODE 64
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 {vdd}
* EN held high through 1 kOhm
ren en vdd 1k
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref inn gg_dac
* the drawn core's extracted REF capacitance: the DDA's V-- gate and its route
cref ref 0 4.4p

* AMPLIFIER OUTPUT
* The closed-loop output stage seen from the comparator: 5 kOhm into the 20 pF load.
vcm cm 0 {vdd * (0.5 + 1 / 320)}
vdiff src cm 0
rout src inp 5k
cload inp 0 20p

* CLOCK, 32.768 kHz
vclk ck0 0 pulse(0 {vdd} 200n 10n 10n 15.25u 30.52u)
rclk ck0 cka 1k
xbuf cka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdut vdd 0 clk inp inn q gg_comp
* logic input and wire
cq q 0 5f

.save v(vdd) v(inp) v(inn) v(q)

.control
.include benches/comp_search.inc
.endc
.end
