amp standby figures test: EN held high by a stand-in, so there is no standby to read
* bench standby
* The stand-in bias pulls EN to VDD through 10 Ohm against the bench's 1 kOhm: EN never falls, so no
* standby figure may be printed, nor the reading with EN high, which the same check guards.
* expect fail idd_ua
* expect fail idd_first_ua
* expect fail idd_last_ua
* expect fail idd_on_ua
* expect fail v_out_mv
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rhold EN VDD 10
bsup VDD VSS i = 20u
rvbp VBP VSS 1meg
rvn VN VSS 1meg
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
