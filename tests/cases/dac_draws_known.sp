dac figures test: the draws' sweep on an ideal staircase, which runs no .ac
* bench dac_draws
* A staircase of exact 0.25 mV steps from 4 mV, behind 12 kOhm: the DNL is zero and the ends are the
* staircase's, while REF's Thevenin, which only benches/dac.sp reads, is not printed.
* expect dnl_lsb 0 1e-6
* expect v_code0_mv 4.00 1e-6
* expect v_code127_mv 35.75 1e-6
* expect fail ref_thevenin_kohm

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
bstep STEP VSS v = v(VDD)*(16 + u(v(D0) - v(VDD)/2) + 2*u(v(D1) - v(VDD)/2) + 4*u(v(D2) - v(VDD)/2)
+ + 8*u(v(D3) - v(VDD)/2) + 16*u(v(D4) - v(VDD)/2) + 32*u(v(D5) - v(VDD)/2) + 64*u(v(D6) - v(VDD)/2))/4800
rref STEP REF 12k
emid MID VSS VDD VSS {0.5 + 1/320}
.ends gg_dac
