amp ac figures test: trim search lands on code 53
* bench ac
* The DDA adds 2.9513 mV to its input, so OUT crosses MID (0.60375 V) with REF at 17.375 mV, the middle
* of code 53 and 54 (REF = 1.2 V (16 + code)/4800, closed-loop gain 3000/101 at DC).
* expect code 53 0.1
* Before the search, at code 64 (REF 20 mV), OUT is (3000/101) x 22.9513 mV: 2.7241 mV at the input.
* expect vos_code64_mv 2.7241 0.005
* expect vout_op_v 0.60003 0.0005
* expect gain_1k 29.654 0.05
* expect vout_plus_v 0.86736 0.0005
* expect vout_minus_v 0.33271 0.0005
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
vss SS VSS 0.8
vsf SF VSS 0.7
vx X VSS 0.45
vy Y VSS 0.5
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB) + 2.9513m)
rfirst N0 N1 1meg
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
csecond OUT VSS 5.2851648n
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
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
