amp cmrr figures test: trim search lands on code 78
* bench cmrr
* The DDA takes 3.2987 mV from its input, so OUT crosses MID (0.60375 V) with REF at 23.625 mV, the middle
* of code 78 and 79 (REF = 1.2 V (16 + code)/4800, closed-loop gain 3000/101 at DC). MID is read inside
* gg_analog here.
* expect code 78 0.1
* expect cmrr_db 80.0 0.01
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + 1e-4*((v(INP) + v(INN))/2 - 0.15) + v(REF) - v(FB) - 3.2987m)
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
