amp cmrr figures test: a mismatch draw reads no strain alone
* bench cmrr
* The DDA of the full-scale case, run as the kit's mismatch draws are (MC_MM_SWITCH at 1): the rest point
* reads 80 dB as there, and the +-9 mV points, which no row over draws reads, are not run.
* expect cmrr_db 80.0 0.01
* expect fail cmrr_plus_db
* expect fail cmrr_minus_db
* expect fail cmrr_fs_db
.param MC_MM_SWITCH=1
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
