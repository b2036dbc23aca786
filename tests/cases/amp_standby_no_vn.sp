amp standby figures test: a bias with no node VN, whose level cannot be read
* bench standby
* The current is read as ever; the level of the missing node is not printed, never as zero.
* expect idd_ua 0.05 0.0005
* expect fail v_vn_mv
* expect v_s_mv 0 0.01
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
bsup VDD VSS i = v(EN) > 0.6 ? 20u : 50n
bvbp VBP VSS v = v(EN) > 0.6 ? 0.6 : v(VDD)
rs S VSS 1meg
renb ENB VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* on: OUT at 0.6 V; off: 5 mV, so that a level read in V and not in mV shows
bout N0 VSS v = v(VBP) < 0.9 ? 0.6 : 0.005
rout N0 OUT 1k
rx X VSS 1meg
ry Y VSS 1meg
rss SS VSS 1meg
rsf SF VSS 1meg
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
efb FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS EN VSS 0.01
emid MID VSS EN VSS 0.5
renb ENB VSS 1meg
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
rxp XP VDD 1meg
rxn XN VDD 1meg
.ends gg_comp
