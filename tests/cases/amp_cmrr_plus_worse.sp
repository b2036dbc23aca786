amp cmrr figures test: full-scale CMRR worse at +9 mV
* bench cmrr
* The DDA sees 1e-4 (1 + 100 (INP - INN)) of the input common mode, centred on the bridge's 0.15 V,
* as a differential input: 80 dB at rest, 74.425 dB at +9 mV, 100 dB at -9 mV.
* expect cmrr_db 80.0 0.01
* expect cmrr_plus_db 74.425 0.01
* expect cmrr_minus_db 100.0 0.01
* expect cmrr_fs_db 74.425 0.01
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + 1e-4*(1 + 100*(v(INP) - v(INN)))*((v(INP) + v(INN))/2 - 0.15)
+ + v(REF) - v(FB))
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
eref REF VSS VDD VSS {1/60}
emid MID VSS VDD VSS 0.5
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp
