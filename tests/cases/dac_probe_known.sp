dac figures test: REF behind 12 kOhm below code 64 and 8 kOhm from it
* bench dac
* An ideal staircase drives REF through a resistor that D6 switches, so the probe must find 12 kOhm
* in the lower half and 8 kOhm at code 127.
* expect ref_thevenin_kohm 12.0 0.001
* expect ref_thevenin_code127_kohm 8.0 0.001
* expect dnl_lsb 0 1e-3

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
bstep STEP VSS v = v(VDD)*(16 + u(v(D0) - v(VDD)/2) + 2*u(v(D1) - v(VDD)/2) + 4*u(v(D2) - v(VDD)/2)
+ + 8*u(v(D3) - v(VDD)/2) + 16*u(v(D4) - v(VDD)/2) + 32*u(v(D5) - v(VDD)/2) + 64*u(v(D6) - v(VDD)/2))/4800
rref STEP REF r = {12k - 4k*u(v(D6) - v(VDD)/2)}
emid MID VSS VDD VSS {0.5 + 1/320}
.ends gg_dac
