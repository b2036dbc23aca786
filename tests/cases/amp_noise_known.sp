amp noise figures test: thermal noise of the bridge and the string with a silent amplifier
* bench noise
* The bridge's 1 kOhm between INP and INN and the string's 290 kOhm over 10 kOhm (9.6667 kOhm at FB, which
* the DDA subtracts from its input) make 4kT 10.667 kOhm: 13.297 nV/rtHz at 27 C, 0.5940 uVrms from
* 1 Hz to 1995 Hz, the sweep's last point. The DDA takes 8.7987 mV from its input, so the search lands
* in the middle of code 100.
* expect code 100 0.1
* expect vn_1k_nv 13.297 0.02
* expect vn_int_uv 0.5940 0.001
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB) - 8.7987m)
rfirst N0 N1 1meg noisy=0
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k noisy=0
csecond OUT VSS 5.2851648n
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
rtop OUT FB 290k
rbottom FB VSS 10k
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
* REF = VDD (16 + code)/4800 as in the real string, each pin read at half the supply
bref REF VSS v = v(VDD)*(16 + u(v(D0) - v(VDD)/2) + 2*u(v(D1) - v(VDD)/2) + 4*u(v(D2) - v(VDD)/2)
+ + 8*u(v(D3) - v(VDD)/2) + 16*u(v(D4) - v(VDD)/2) + 32*u(v(D5) - v(VDD)/2) + 64*u(v(D6) - v(VDD)/2))/4800
emid MID VSS VDD VSS {0.5 + 1/320}
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp
